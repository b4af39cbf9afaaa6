# ILFD tracking at fast and hot

At ff, 110 °C and 0.735 V (crossing ff_hot) the free-running ILFD of commit 5bf5b5ff4e ran 3.06% below f_osc/2 at band 15 and 3.32% below at band 31, both at 0.30·VDD, outside the ±3% window of the row ilfd_tracking. At the same crossing every other point was slow by 1.1% to 2.3%, and at 0.665 V (ff_hot_low) the worst point was −2.52%, so the error grows with supply, with temperature and toward the low end of the control range. The sign-off blocks bench at the locked ff corner (-40 °C) gave −1.34% at its worst point. The cause has not been traced, and the miss is still open. The ring and ILFD circuits are being changed for multi-phase injection and repeated starving parts, and the row is rerun on them in doc/crossings.md.
