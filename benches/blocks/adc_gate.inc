vdd vdd 0 pwl 0 0 1u {vdd}
vref vref 0 {vdd}
vmclk mclk_src 0 pulse 0 {vdd} 2u 5n 5n 1.645u 3.2u
rmclk mclk_src mclk 1k
vgain gain_src 0 {vdd}
rgain gain_src g8 1k

* real clocks, loads near those the clock generator is sized for
xclock mclk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen
xwire_p1e p1e 0 cparasitic c=60f
xwire_p1eb p1eb 0 cparasitic c=60f
xwire_p1 p1 0 cparasitic c=35f
xwire_p1b p1b 0 cparasitic c=40f
xwire_p2 p2 0 cparasitic c=110f
xwire_p2b p2b 0 cparasitic c=110f

* the deck sets the output level on out_src
rout out_src out 1k
vvob vob_src 0 0.5
rvob vob_src vob 1k
vcol col_src 0 1.5
rcol col_src col 1k
vsum sum 0 0.5

* gain 8, so C_F is one unit and the range pair sits on COL
xswitch cfb sw2 col vob out sample p1 p1b p2 p2b g8 vdd 0 cds_switch
xfeedback sum cfb cap_cmim w=12.86u l=12.86u m=1
xpair1 sum sw2 cap_cmim w=12.86u l=12.86u m=1
xpair2 sum sw2 cap_cmim w=12.86u l=12.86u m=1
xadc sample 0 cap_cmim w=25.77u l=25.77u m=1
