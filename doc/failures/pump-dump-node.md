# Floating dump node

The behavioural loop stopped with a time step too small at the reference edge, because the pump's dump node floated and collapsed while both sources were switched to the output. A 50 fF capacitor holds the dump node.
