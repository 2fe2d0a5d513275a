hazel_column divider node X and 1 + alpha per code, core held in amplify
.include ../spice/core.spice

vsupply vdd 0 {vdd}
iref vdd iref 5u
xbias vdd iref vbn vbnc vbp vbpc 0 biasbank

* baseline with the ac stimulus, column at its reset level
vbase vobs 0 dc 0.5 ac 1
rbase vobs vob 1k
vcolumn cols 0 2.0
rcolumn cols col 1k

* amplify state at gain 8: P1E and P1 low, P2 high
vp1e p1es 0 0
rp1e p1es p1e 1k
vp1eb p1ebs 0 {vdd}
rp1eb p1ebs p1eb 1k
vp1 p1s 0 0
rp1 p1s p1 1k
vp1b p1bs 0 {vdd}
rp1b p1bs p1b 1k
vp2 p2s 0 {vdd}
rp2 p2s p2 1k
vp2b p2bs 0 0
rp2b p2bs p2b 1k
vg8 g8s 0 {vdd}
rg8 g8s g8 1k

* code pins, set bit by bit from the control loop
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
ba0 a0s 0 v={vdd}*v(bit0)
ba1 a1s 0 v={vdd}*v(bit1)
ba2 a2s 0 v={vdd}*v(bit2)
ba3 a3s 0 v={vdd}*v(bit3)
ra0 a0s a0 1k
ra1 a1s a1 1k
ra2 a2s a2 1k
ra3 a3s a3 1k

xdut col cfb sw2 vob out a0 a1 a2 a3 p1e p1eb vbp vbpc vdd 0 core
xcds cfb sw2 col vob out sample p1 p1b p2 p2b g8 vdd 0 cds_switch
xadc sample 0 cap_cmim w=25.8u l=25.8u
xwcol col 0 cparasitic C=30f
xwcfb cfb 0 cparasitic C=10f
xwsw2 sw2 0 cparasitic C=8f

* X and SUM float in amplify. The inductors short them to OUT and OUT1 at the
* operating point only, so both sit at their reset levels and the code
* switches' leakage drops no voltage. At 10 kHz they are 60 TOhm.
ldcx out xdut.xamp_x 1g
ldcsum xdut.xamp_out1 xdut.sum 1g
iinject 0 xdut.xamp_x dc 0 ac 0

* two plates on their own, whose currents give the plate's area and edge
* capacitance at this corner
vsmall small 0 dc 0.5 ac 1
xsmall small 0 cap_cmim w=4u l=4u
vlarge large 0 dc 0.5 ac 1
xlarge large 0 cap_cmim w=8u l=8u

.control
let probe_hz = 10k
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vbit0 dc = $&b0
  alter vbit1 dc = $&b1
  alter vbit2 dc = $&b2
  alter vbit3 dc = $&b3

  * 1 + alpha from the ratio of X to OUT with the loop closed, and X's whole
  * capacitance from a current into X, less the part that OUT's own swing drives
  alter vbase acmag = 1
  alter iinject acmag = 0
  ac lin 1 $&probe_hz $&probe_hz
  let ratio = real(v(xdut.xamp_x)/v(out))
  set ratio_now = "$&ratio"

  * a schematic core has no net xdut.xamp_x, so the bench elements above
  * land on a stray node and X reads as OUT
  if ratio > 0.9
    echo "error: X follows OUT, the core is not the extracted netlist"
    quit 1
  end

  alter vbase acmag = 0
  alter iinject acmag = 1
  ac lin 1 $&probe_hz $&probe_hz
  let x_total_ff = 1e15/(2*pi*probe_hz*mag(v(xdut.xamp_x) - $ratio_now*v(out)))
  let one_plus_alpha = 1/$ratio_now
  echo "ratio_code$&code = $ratio_now"
  echo "one_plus_alpha_code$&code = $&one_plus_alpha"
  echo "x_total_ff_code$&code = $&x_total_ff"
  let code = code + 1
end

let small_ff = mag(i(vsmall))/(2*pi*probe_hz)*1e15
let large_ff = mag(i(vlarge))/(2*pi*probe_hz)*1e15
echo "plate_small_ff = $&small_ff"
echo "plate_large_ff = $&large_ff"
.endc

.end
