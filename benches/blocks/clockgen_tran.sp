clockgen transient: non-overlap gaps, edges and supply current

vdd vdd 0 pwl 0 0 1u {vdd}
vref vref 0 {vdd}
vmclk mclk_src 0 pulse 0 {vdd} 2u 5n 5n 1.645u 3.2u
rmclk mclk_src mclk 1k

x1 mclk p1 p1b p1e p1eb p2 p2b vdd 0 clockgen

* output loads
xload_p1e p1e 0 cparasitic c=60f
xload_p1eb p1eb 0 cparasitic c=60f
xload_p1 p1 0 cparasitic c=40f
xload_p1b p1b 0 cparasitic c=40f
xload_p2 p2 0 cparasitic c=120f
xload_p2b p2b 0 cparasitic c=120f

.tran 0.5n 14.9u
.save v(mclk) v(vref) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) i(vdd)

.control
run
let supply = vecmax(v(vref))
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* amplify starts with mclk falling, reset with mclk rising
let gap_p1e_p1 = 1
let gap_p1_p2 = 1
let gap_p2_p1e = 1
let gap_p2_p1 = 1
let edge = 0
foreach node p1 p1b p1e p1eb p2 p2b
  let edge_$node = 0
end
let width = 1
let skew_p1e = 0
let skew_p2 = 0
foreach cycle 1 2 3
  let start = 3.6e-6 + 3.2e-6*($cycle - 1)
  let finish = start + 1.55e-6
  meas tran t_p1e_fall when v(p1e)=$&half fall=1 td=$&start
  meas tran t_p1_fall when v(p1)=$&half fall=1 td=$&start
  meas tran t_p2_rise when v(p2)=$&half rise=1 td=$&start
  meas tran t_p2_fall when v(p2)=$&half fall=1 td=$&finish
  meas tran t_p1e_rise when v(p1e)=$&half rise=1 td=$&finish
  meas tran t_p1_rise when v(p1)=$&half rise=1 td=$&finish
  let gap = t_p1_fall - t_p1e_fall
  if gap < gap_p1e_p1
    let gap_p1e_p1 = gap
  end
  let gap = t_p2_rise - t_p1_fall
  if gap < gap_p1_p2
    let gap_p1_p2 = gap
  end
  let gap = t_p1e_rise - t_p2_fall
  if gap < gap_p2_p1e
    let gap_p2_p1e = gap
  end
  let gap = t_p1_rise - t_p2_fall
  if gap < gap_p2_p1
    let gap_p2_p1 = gap
  end
  let gap = t_p2_fall - t_p2_rise
  if gap < width
    let width = gap
  end

  * complement crossings, late complement positive
  meas tran t_p1eb_rise when v(p1eb)=$&half rise=1 td=$&start
  meas tran t_p2b_fall when v(p2b)=$&half fall=1 td=$&start
  meas tran t_p2b_rise when v(p2b)=$&half rise=1 td=$&finish
  let skew = t_p1eb_rise - t_p1e_fall
  if abs(skew) > abs(skew_p1e)
    let skew_p1e = skew
  end
  let skew = t_p2b_fall - t_p2_rise
  if abs(skew) > abs(skew_p2)
    let skew_p2 = skew
  end
  let skew = t_p2b_rise - t_p2_fall
  if abs(skew) > abs(skew_p2)
    let skew_p2 = skew
  end
  unlet t_p1e_fall t_p1_fall t_p2_rise t_p2_fall t_p1e_rise t_p1_rise t_p1eb_rise t_p2b_fall t_p2b_rise

  * both edges of every output, 10 to 90 %
  foreach node p1 p1b p1e p1eb p2 p2b
    meas tran t_rise trig v($node) val=$&low rise=1 td=$&start targ v($node) val=$&high rise=1 td=$&start
    meas tran t_fall trig v($node) val=$&high fall=1 td=$&start targ v($node) val=$&low fall=1 td=$&start
    if t_rise > edge_$node
      let edge_$node = t_rise
    end
    if t_fall > edge_$node
      let edge_$node = t_fall
    end
    unlet t_rise t_fall
  end
end

* whole cycles only
meas tran idd_avg avg i(vdd) from=5.3u to=14.9u

let gap_p1e_p1_ns = gap_p1e_p1*1e9
let gap_p1_p2_ns = gap_p1_p2*1e9
let gap_p2_p1e_ns = gap_p2_p1e*1e9
let gap_p2_p1_ns = gap_p2_p1*1e9
let gaps = vector(4)
let gaps[0] = gap_p1e_p1_ns
let gaps[1] = gap_p1_p2_ns
let gaps[2] = gap_p2_p1e_ns
let gaps[3] = gap_p2_p1_ns
let gap_min_ns = vecmin(gaps)
foreach node p1 p1b p1e p1eb p2 p2b
  if edge_$node > edge
    let edge = edge_$node
  end
end
let edge_p1_ns = edge_p1*1e9
let edge_p1b_ns = edge_p1b*1e9
let edge_p1e_ns = edge_p1e*1e9
let edge_p1eb_ns = edge_p1eb*1e9
let edge_p2_ns = edge_p2*1e9
let edge_p2b_ns = edge_p2b*1e9
let edge_ns = edge*1e9
let p2_width_us = width*1e6
let idd_ua = -idd_avg*1e6
let skew_p1e_ns = skew_p1e*1e9
let skew_p2_ns = skew_p2*1e9
print gap_p1e_p1_ns gap_p1_p2_ns gap_p2_p1e_ns gap_p2_p1_ns gap_min_ns edge_ns p2_width_us idd_ua
print edge_p1_ns edge_p1b_ns edge_p1e_ns edge_p1eb_ns edge_p2_ns edge_p2b_ns
print skew_p1e_ns skew_p2_ns
.endc

.end
