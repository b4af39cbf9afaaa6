# Divider dummies matched to the oscillator's fins

Dummy gates in the ILFD matched fin for fin to the oscillator's 392-fin tap loads gave tracking of -1.0% to -2.8%. Dummies of 360 and 364 fins centre it, and the sign-off run shows -1.43% at worst.
