# Time step too small at a reference edge

The closed-loop transient stopped with 'timestep too small' at the first falling reference edge, naming a control source's branch current. With abstol at 1e-10 and chgtol at 1e-16 the same deck runs through, and the currents that matter are microamperes.
