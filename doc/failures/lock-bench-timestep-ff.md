# Locking range bench at ff

benches/ilfd_lock.sp stopped at 0.25 ns on a time step too small at ff (-40 °C) with a 2 ps step limit, at every band. With a 1 ps limit it runs, so scripts/lock_range.py uses 1 ps at ff and 2 ps at tt and ss.
