# Time step too small at a reference edge

The closed-loop transient stopped with 'timestep too small' at a reference edge, naming the branch current of a static control source (vicp1 at tt after 6 ns, vratio2 at ss after 16 ns). The controls were ideal sources straight onto gates, so every gate's coupling current flowed in a zero-impedance branch. With abstol at 1e-10 and chgtol at 1e-16 the tt run went through but the ss run did not. Each control now passes 1 kOhm, the output resistance of a logic driver, and the ss deck runs through the same edges. The charge tolerance has since gone back to the default (doc/failures/loop-bench-cpu.md), and the sign-off loop bench at ss ran through its whole 600 ns with it.
