# fdiv domain unknown after a reset held from time zero

The first fdiv domain took its reset synchroniser straight from rst_n. The logic bench, which holds
rst_n low from time zero and releases it on a running reference, then gave the divider an unknown value
at 354 ns, before fdiv had toggled, because a reset that is low from the start gives Icarus no falling
edge and the fdiv synchroniser had no clock edge either. The reference domain escapes this only because
its synchroniser samples rst_n at every reference edge. The fdiv synchroniser is now reset by the
reference domain's synchronised reset, which falls at the first reference edge, and the bench's cases
then ran with value known from that edge on.
