# Charge sharing in the 2/3 cell

With the switching device next to a held sample node, charge from the node between the stacked devices corrupted that node, and the cell divided wrongly with p = 0 and modin = 1. The static inputs p and modin now sit next to the sample nodes, so the shared node carries no charge that matters.
