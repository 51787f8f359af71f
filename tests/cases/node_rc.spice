* ------------------------------------------------------------------------
* node_rc.spice   a node of 10 fF with a 10 kohm leak, for nodecap
* ------------------------------------------------------------------------
* The resistor stands for a keeper's conductance: it moves the real part
* of the admittance, never the imaginary part that nodecap reads.

.subckt probe_rc VDD VSS
Rleak  x   VSS  10k
Cnode  x   VSS  10f
Rtie   VDD VSS  1meg
.ends probe_rc
