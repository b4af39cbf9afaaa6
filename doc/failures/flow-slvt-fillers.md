# Fill step without SLVT fillers

Once the repair could place SLVT cells, the flow's fill step stopped with DPL-0050, no fillers found
for SLVTN, because the kit's fill list names the regular-threshold fillers only and a gap beside an
SLVT cell needs a filler of its implant (run E of flow/run.py). FILL_CELLS in flow/config.mk now lists
the fillers and decaps of both thresholds, and the fill step passes (run F and the signoff sim run).
