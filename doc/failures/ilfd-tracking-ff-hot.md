# ILFD tracking at fast and hot

At ff, 110 °C and 0.735 V (crossing ff_hot) the free-running ILFD of commit 5bf5b5ff4e ran 3.06% below f_osc/2 at band 15 and 3.32% below at band 31, both at 0.30·VDD, outside the ±3% window of the row ilfd_tracking. At the same crossing every other point was slow by 1.1% to 2.3%, and at 0.665 V (ff_hot_low) the worst point was −2.52%, so the error grows with supply, with temperature and toward the low end of the control range. The sign-off blocks bench at the locked ff corner (-40 °C) gave −1.34% at its worst point. The cause was not traced on that circuit. With multi-phase injection and averaged starving parts (commit 7952483595) ff_hot reads at worst −2.49% (band 31, 0.30·VDD), inside the window, and the open misses are on the slow side (doc/failures/ilfd-tracking-crossings.md).
