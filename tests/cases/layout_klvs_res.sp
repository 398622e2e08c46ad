* a poly resistor as ngspice reads it (kit subcircuit), and one that names only two nets
.subckt resx A B VSS
XR1 A B VSS rhigh w=0.5e-6 l=24e-6
.ends resx
