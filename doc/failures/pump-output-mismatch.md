# Pump up and down drift with the output voltage

Single source devices changed their current by about 25% per volt of drain voltage in this model at any length, so the up and down currents pulled apart over the control range. A five-transistor amplifier now holds a one-seventh replica of the up source at the output voltage and sets the down bias from it.
