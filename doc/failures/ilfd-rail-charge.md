# Divider slow at band 0 with large starving parts

With slvt main parts of 360 and 420 fins, the divider free-ran 13% below f_osc/2 at band 0 and 2.4% below at band 31 (tt, 0.50·VDD, nominal circuit). At the start of every edge the output shares its charge with the virtual rail, whose capacitance is mostly the starving devices' drains, and the divider has half of them. Fill devices on the divider's rails, of the capacitance of the missing fins, and tap-load dummies matched to the new tap loads bring the tracking to within -0.1% and +1.5% at tt.
