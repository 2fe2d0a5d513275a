* drawn core: composite amplifier with its gain capacitor array
.include composite.spice

.subckt core COL CFB SW2 VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS
xamp SUM VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS composite
xgain SUM COL CFB SW2 VSS gain_array
.ends core
