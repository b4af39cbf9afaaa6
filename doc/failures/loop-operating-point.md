# Closed-loop operating point

The closed-loop deck's operating point failed, because the detector latches and the TSPC nodes float at DC. The corner script now gives the detector its idle state, the divider the state just after an output edge and the filter its preset by .ic, and the deck sets rshunt, after which dynamic gmin stepping converges.
