* C2OA-2 composite amplifier: A1 into A2, A2 closed by the switched alpha divider
.subckt composite SUM VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS
xa1 VOB SUM OUT1 VBP VBPC VDD VSS ota_a1
xa2 OUT1 X OUT VBP VBPC VDD VSS ota_a2
xreset SUM OUT1 P1EB VBP VDD VSS sum_reset
xalpha OUT X A0 A1 A2 A3 P1E P1EB VDD VSS alpha_array

* wiring estimates
xwout1 OUT1 VSS cparasitic C=8f
xwout OUT VSS cparasitic C=25f
.ends composite
