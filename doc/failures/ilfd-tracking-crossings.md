# ILFD tracking at the crossings

At ff, 110 °C and 0.735 V (crossing ff_hot) the free-running ILFD of commit 5bf5b5ff4e ran 3.06% below f_osc/2 at band 15 and 3.32% below at band 31, both at 0.30·VDD, outside the ±3% window of the row ilfd_tracking. At the same crossing every other point was slow by 1.1% to 2.3%, and at 0.665 V (ff_hot_low) the worst point was −2.52%, so the error grew with supply, with temperature and toward the low end of the control range. The sign-off blocks bench at the locked ff corner (-40 °C) gave −1.34% at its worst point.

The multi-phase injection and the repeated starving parts of commit ce27f824db bring ff_hot inside the window (worst −2.12%), but at the slow crossings the divider now runs fast. At ss with resistors 15% and capacitors 10% low (ss_passives_low) every point misses, by +3.63% to +6.34%, and at ss_cold four of six points miss, by up to +5.2%, most of all at band 0. The cause has not been traced, and the miss is still open.
