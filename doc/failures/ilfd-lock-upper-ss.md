# Upper locking edge at ss

On the nominal circuit at ss the divider holds an input only up to +9.7% above the operating point at band 31 and 0.30·VDD, and +10.5% at band 15 and 0.30·VDD, against 11% (scripts/lock_range.py). Tail injection speeds an edge only by cutting the crowbar current of the stage, so the range reaches far further below the operating point (beyond -19%) than above it. Raising the divider's free-running point by about 2%, for example with smaller node dummies, would centre it within the tracking window, but it was not run. This is still open.
