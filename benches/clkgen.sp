* clkgen bench: non-overlap gap, delayed fall, power
* ==============================================================================
* clkgen.sp : phase gaps and power of the clock generator
* ==============================================================================

.param period = {1/256k}
.param tstart = 0.5u

* ------------------------------------------------------------------------------
* Supply, clock and decision input
* ------------------------------------------------------------------------------
vsup   vsrc  0  {vdd}
rsup   vsrc  vdd  1

vclk   clks  0  pulse(0 {vdd} {tstart} 2n 2n {period/2-2n} {period})
rclk   clks  clk  50

* y changes 20 ns into phase 1, as the comparator output does, high in cycle 1
vy     ys    0  pulse(0 {vdd} {tstart+period+20n} 1n 1n {period-1n} {2*period})
ry     ys    y  1k

* ------------------------------------------------------------------------------
* Device under test, 60 fF on every phase net
* ------------------------------------------------------------------------------
xclk vdd 0 clk y p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb clkgen

cp1    p1    0  60f
cp1b   p1b   0  60f
cp1d   p1d   0  60f
cp1db  p1db  0  60f
cp2    p2    0  60f
cp2b   p2b   0  60f
cp2d   p2d   0  60f
cp2db  p2db  0  60f
cdp    dp    0  60f
cdpb   dpb   0  60f
cdn    dn    0  60f
cdnb   dnb   0  60f

.control
save v(clk) v(y) v(vsrc) i(vsup) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(dp) v(dpb) v(dn) v(dnb)
let period = 1/256e3
let tstart = 0.5e-6

* With the default trtol the solver steps across the cell edges and reads
* the gap up to 0.5 ns long at ss_cold. trtol=1 stays within 25 ps of 5 ps steps.
option trtol=1
tran 1n 12.3u

let half = v(vsrc)[0] / 2
let rise1 = tstart + 1n + period
let fall1 = rise1 + period / 2
let rise2 = rise1 + period
let fall2 = fall1 + period
let rise3 = rise2 + period

* A failed meas keeps its old value, so every edge time is preset to one
* that reads as an overlap before it is measured.

* clk falls in cycle 1, dp follows p2d
foreach name off_a off_b off_c off_d off_e off_f
  let $name = 1
end
foreach name on_a on_b on_c on_d on_e on_f
  let $name = -1
end
let t0 = fall1 - 5n
meas tran off_a when v(p1)=$&half fall=1 td=$&t0
meas tran off_b when v(p1b)=$&half rise=1 td=$&t0
meas tran off_c when v(p1d)=$&half fall=1 td=$&t0
meas tran off_d when v(p1db)=$&half rise=1 td=$&t0
meas tran on_a when v(p2)=$&half rise=1 td=$&t0
meas tran on_b when v(p2b)=$&half fall=1 td=$&t0
meas tran on_c when v(p2d)=$&half rise=1 td=$&t0
meas tran on_d when v(p2db)=$&half fall=1 td=$&t0
meas tran on_e when v(dp)=$&half rise=1 td=$&t0
meas tran on_f when v(dpb)=$&half fall=1 td=$&t0
compose offs values off_a off_b off_c off_d
compose ons values on_a on_b on_c on_d on_e on_f
let gap1 = vecmin(ons) - vecmax(offs)
let slow1 = off_c - off_a
compose starts values on_a on_c on_e
let start1 = vecmax(starts)

* clk rises in cycle 2
foreach name off_a off_b off_c off_d off_e off_f
  let $name = 1
end
foreach name on_a on_b on_c on_d on_e on_f
  let $name = -1
end
let t0 = rise2 - 5n
meas tran off_a when v(p2)=$&half fall=1 td=$&t0
meas tran off_b when v(p2b)=$&half rise=1 td=$&t0
meas tran off_c when v(p2d)=$&half fall=1 td=$&t0
meas tran off_d when v(p2db)=$&half rise=1 td=$&t0
meas tran off_e when v(dp)=$&half fall=1 td=$&t0
meas tran off_f when v(dpb)=$&half rise=1 td=$&t0
meas tran on_a when v(p1)=$&half rise=1 td=$&t0
meas tran on_b when v(p1b)=$&half fall=1 td=$&t0
meas tran on_c when v(p1d)=$&half rise=1 td=$&t0
meas tran on_d when v(p1db)=$&half fall=1 td=$&t0
compose offs values off_a off_b off_c off_d off_e off_f
compose ons values on_a on_b on_c on_d
let gap2 = vecmin(ons) - vecmax(offs)
let slow2 = off_c - off_a
let width1 = off_a - start1

* clk falls in cycle 2, dn follows p2d
foreach name off_a off_b off_c off_d off_e off_f
  let $name = 1
end
foreach name on_a on_b on_c on_d on_e on_f
  let $name = -1
end
let t0 = fall2 - 5n
meas tran off_a when v(p1)=$&half fall=1 td=$&t0
meas tran off_b when v(p1b)=$&half rise=1 td=$&t0
meas tran off_c when v(p1d)=$&half fall=1 td=$&t0
meas tran off_d when v(p1db)=$&half rise=1 td=$&t0
meas tran on_a when v(p2)=$&half rise=1 td=$&t0
meas tran on_b when v(p2b)=$&half fall=1 td=$&t0
meas tran on_c when v(p2d)=$&half rise=1 td=$&t0
meas tran on_d when v(p2db)=$&half fall=1 td=$&t0
meas tran on_e when v(dn)=$&half rise=1 td=$&t0
meas tran on_f when v(dnb)=$&half fall=1 td=$&t0
compose offs values off_a off_b off_c off_d
compose ons values on_a on_b on_c on_d on_e on_f
let gap3 = vecmin(ons) - vecmax(offs)
let slow3 = off_c - off_a
compose starts values on_a on_c on_e
let start2 = vecmax(starts)

* clk rises in cycle 3
foreach name off_a off_b off_c off_d off_e off_f
  let $name = 1
end
foreach name on_a on_b on_c on_d on_e on_f
  let $name = -1
end
let t0 = rise3 - 5n
meas tran off_a when v(p2)=$&half fall=1 td=$&t0
meas tran off_b when v(p2b)=$&half rise=1 td=$&t0
meas tran off_c when v(p2d)=$&half fall=1 td=$&t0
meas tran off_d when v(p2db)=$&half rise=1 td=$&t0
meas tran off_e when v(dn)=$&half fall=1 td=$&t0
meas tran off_f when v(dnb)=$&half rise=1 td=$&t0
meas tran on_a when v(p1)=$&half rise=1 td=$&t0
meas tran on_b when v(p1b)=$&half fall=1 td=$&t0
meas tran on_c when v(p1d)=$&half rise=1 td=$&t0
meas tran on_d when v(p1db)=$&half fall=1 td=$&t0
compose offs values off_a off_b off_c off_d off_e off_f
compose ons values on_a on_b on_c on_d
let gap4 = vecmin(ons) - vecmax(offs)
let slow4 = off_c - off_a
let width2 = off_a - start2

* figures, power over cycles 1 and 2
compose gaps values gap1 gap2 gap3 gap4
compose slows values slow1 slow2 slow3 slow4
let gap_ns = vecmin(gaps) * 1e9
let delay_ns = vecmin(slows) * 1e9

* Charge moves only while p2 holds the top plates on the summing nodes and
* dp, dn or p2d the bottom plates on a reference, so the integrating phase
* runs from the last of those rises to the fall of p2, in the shorter cycle.
compose widths values width1 width2
let phase_us = vecmin(widths) * 1e6
let t1 = rise1 - 10n
let t2 = rise3 - 10n
let supply = -v(vsrc) * i(vsup)
meas tran supply_w avg supply from=$&t1 to=$&t2
let power_uw = supply_w * 1e6
echo "gap_ns = $&gap_ns"
echo "delay_ns = $&delay_ns"
echo "phase_us = $&phase_us"
echo "power_uw = $&power_uw"
.endc
.end
