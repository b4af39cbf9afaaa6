# Band switch resistance

Band switches of one fin per femtofarad moved the tracking by -4% to -8%, because the switch resistance hides part of each capacitor and the two rings' node currents differ. The switches have three fins per femtofarad.
