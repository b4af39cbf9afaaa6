# Phase detector deck stopped on its last step

The reset pulse deck (benches/pfd_pulse.sp) stopped with 'timestep too small' at exactly its stop time once its maximum step was 2 ps, naming the branch of a static source (vicp3 at tt, vout at ss). Passing the trim controls through the 1 kOhm of a logic driver, as the loop deck does, cleared tt but not ss. The deck now ends by autostop as soon as both pulse widths are measured, about 0.5 ns before the stop time.
