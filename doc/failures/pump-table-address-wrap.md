# Pump table address wrap

The register block compared paddr against the end of the pump table, 0x20 + 16 × 2 = 0x40, in six
bits, where it wraps to 0. No address was then below the end, so every table access was refused with
pslverr and the trim would have used the reset table whatever software wrote. Verilator's lint
reported the comparison as constant. The end is now compared in seven bits.
