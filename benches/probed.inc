* The channel again, for small-signal benches: loop probes at both op-amp
* outputs and noiseless DC paths onto the two floating nodes. It must keep the
* blocks and wiring of spice/composite.spice, core.spice and channel.spice.
* The DC paths are no larger than they need to be, because the switches'
* junction leakage flows through them: with 1 TOhm a picoamp on SUM or X moves
* the op-amp outputs by a volt. X carries the divider's code switches, up to
* 0.3 nA at ff and 105 C, so it gets 30 MOhm (its zero with C_alpha1 near
* 50 kHz, under the 100 kHz where peaking is read). SUM carries the reset
* switch and its dummy and gets 100 MOhm (a pole near 700 Hz).

.subckt composite_probed SUM VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS
xa1 VOB SUM OUT1A VBP VBPC VDD VSS ota_a1
vprobe1 OUT1 OUT1A dc 0 ac 0
iprobe1 0 OUT1 dc 0 ac 0
xa2 OUT1 X OUTA VBP VBPC VDD VSS ota_a2
vprobe2 OUT OUTA dc 0 ac 0
iprobe2 0 OUT dc 0 ac 0
xreset SUM OUT1 P1EB VBP VDD VSS sum_reset
xalpha OUT X A0 A1 A2 A3 P1E P1EB VDD VSS alpha_array
* the extracted core's loads on SUM, OUT1, X and OUT
.include probed_loads.inc
rdcsum OUT1 SUM 100meg noisy=0
rdcx OUT X 30meg noisy=0
.ends composite_probed

.subckt core_probed COL CFB SW2 VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS
xamp SUM VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS composite_probed
xgain SUM COL CFB SW2 VSS gain_array
.ends core_probed

.subckt hazel_column_probed VDD VSS COL VOB IREF MCLK G8 A3 A2 A1 A0 OUT SAMPLE
xbias VDD IREF VBN VBNC VBP VBPC VSS biasbank
xload COL VBN VSS column_load
xclock MCLK P1 P1B P1E P1EB P2 P2B VDD VSS clockgen
xcore COL CFB SW2 VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS core_probed
xcds CFB SW2 COL VOB OUT SAMPLE P1 P1B P2 P2B G8 VDD VSS cds_switch
xwcol COL VSS cparasitic C=30f
xwcfb CFB VSS cparasitic C=10f
xwsw2 SW2 VSS cparasitic C=8f
xwvbp VBP VSS cparasitic C=20f
xwvbn VBN VSS cparasitic C=10f
xwp1e P1E VSS cparasitic C=15f
xwp2 P2 VSS cparasitic C=15f
.ends hazel_column_probed
