* netlist
.subckt AMPLIFIER in out
r1 in out 2k
.ends
