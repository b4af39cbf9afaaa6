# Model ILFD unlocked at every band step

In the first cold start with the logic, the model's ILFD reported a loss of lock at each step of the band search (input 3.2% from its natural input at 1.07 µs at tt). It judged the input frequency from the last input period, which straddled the band change, against its own frequency after the change. In the circuit both rings take the new band code at once, so the divider keeps tracking. The ILFD now compares the oscillator's present frequency, passed from the vco module, with its own, and the search no longer trips it.
