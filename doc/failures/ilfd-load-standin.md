# Divider node load stand-in

The ILFD free-ran 4% to 12% fast while its nodes carried a 10 fF stand-in for the oscillator's tap loads. An early bench had injected the divider during the free-running measurement, which hid this. The free-running bench holds inj at vdd/2, and the stand-in was raised to 18 fF.
