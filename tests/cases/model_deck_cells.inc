.subckt amplifier in out
r1 in out 1k
.ends amplifier
.subckt wire in out
r1 in out 1
.ends
.end
