* hazel_column: one column readout channel
.include core.spice

.subckt hazel_column VDD VSS COL VOB IREF MCLK G8 A3 A2 A1 A0 OUT SAMPLE
xbias VDD IREF VBN VBNC VBP VBPC VSS biasbank
xload COL VBN VSS column_load
xclock MCLK P1 P1B P1E P1EB P2 P2B VDD VSS clockgen
xcore COL CFB SW2 VOB OUT A0 A1 A2 A3 P1E P1EB VBP VBPC VDD VSS core
xcds CFB SW2 COL VOB OUT SAMPLE P1 P1B P2 P2B G8 VDD VSS cds_switch

* wiring estimates between blocks
xwcol COL VSS cparasitic C=30f
xwcfb CFB VSS cparasitic C=10f
xwsw2 SW2 VSS cparasitic C=8f
xwvbp VBP VSS cparasitic C=20f
xwvbn VBN VSS cparasitic C=10f
xwp1e P1E VSS cparasitic C=15f
xwp2 P2 VSS cparasitic C=15f
.ends hazel_column
