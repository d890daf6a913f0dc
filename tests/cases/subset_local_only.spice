* Only instances of a subcircuit that the netlist defines itself
.subckt LOCAL_BUFFER A Y
R0 A Y 1k
.ends LOCAL_BUFFER
.subckt LOCAL_CHAIN A Y
X0 A M LOCAL_BUFFER
X1 M Y LOCAL_BUFFER
.ends LOCAL_CHAIN
