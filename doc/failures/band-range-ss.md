# Band 0 short at ss

Band 0 reached only 5.74 GHz at 0.50·VDD at ss, because the ring current following VDD/R falls to 0.8 of tt while the band capacitors rise by 10%, and a fixed 12 fF capacitor on every node kept band 0 and band 31 close together. The fixed capacitor was removed and the ring current trimmed by about 8%, which gives 6.63 GHz at ss (sign-off run, blocks bench).
