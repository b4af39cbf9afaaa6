# Pump sink gates kicked by the steering edges

The grouped pump first held its sink gates only through a follower of about 2 µA, with the amplifier's 2 pF at the follower's input. In a scratch transient at tt with pulses near lock (up 100 ps and dn 80 ps every 4 ns through 200 Ohm, out held by a source, code 7, build/explore/tran_lock.sp through scripts/run_deck.py, schematic, mismatch = 0) the sink gates moved by 40 mV from peak to peak in every cycle, which moves the down current by tens of percent during a pulse. With 1 pF more on the sink gates and nothing else changed, a 50 mV step of out with both sources idle (build/explore/tran_step.sp) left the replica loop ringing at 15 mV on the sink gates 200 ns later.

## Cause

The steering edges couple into the sink gates through the sinks' drains, and a 2 µA follower restores them slowly. The replica node is a high-impedance node between a degenerated source and a degenerated sink, so it integrates, and with the amplifier's integrator the loop has two integrators and rings once the follower's pole falls toward the crossover.

## Fix

The follower runs at about 10 µA, the sink gates carry 1 pF, and a 10 kOhm resistor in series with the amplifier's 2 pF puts a zero below the crossover. The same decks then gave 1.1, 0.9 and 1.7 mV from peak to peak on the sink gates near lock at tt, ss and ff, and the step settled without overshoot at every corner. With the dump follower and the third diode segment they give 1.0 mV and 2 mV of overshoot at tt, where they were run again. The loop bench was not run on this pump.
