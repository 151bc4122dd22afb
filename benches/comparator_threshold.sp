* comparator threshold after each decision: offset and hysteresis
* ==============================================================================
* comparator_threshold.sp : trip point after a high and after a low decision
* ==============================================================================

.param period = {1/256k}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The clock buffers and the output loads sit on their own supply so that
* power_uw holds the comparator alone.
vsup   vsrc  0  {vdd}
rsup   vsrc  vdd  1
vaux   vaux  0  {vdd}

* ------------------------------------------------------------------------------
* Clock, shaped by kit inverters as clkgen drives p1
* ------------------------------------------------------------------------------
vclk   clks  0  pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk   clks  clkin  50
xclkn  clkin  0 0 vaux vaux  clkn  sky130_fd_sc_hd__inv_1
xclk   clkn   0 0 vaux vaux  clk   sky130_fd_sc_hd__inv_2
cclk   clk    0  60f

* ------------------------------------------------------------------------------
* Inputs, held as by the second integrator
* ------------------------------------------------------------------------------
* Each half of the differential input is a pulse so that the control block
* can hold it or toggle it. 1 pF stands for the integrator output capacitance.
vcm    cm    0  0.9
vhalfp inps  cm  pulse(0 0 0 1n 1n 1u 2u)
vhalfn inns  cm  pulse(0 0 0 1n 1n 1u 2u)
rinp   inps  inp  1k
rinn   inns  inn  1k
cinp   inp   0  1p
cinn   inn   0  1p

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xcmp   vdd 0 inp inn clk q qb  comparator

* q drives the y input of clkgen and one flip-flop
xyb    q     0 0 vaux vaux  yb   sky130_fd_sc_hd__inv_1
xdp    e2 q  0 0 vaux vaux  dpb  sky130_fd_sc_hd__nand2_2
xdn    e2 yb 0 0 vaux vaux  dnb  sky130_fd_sc_hd__nand2_2
ve2    e2    0  0
cq     q     0  5f
cqb    qb    0  5f

.control
option reltol=1e-5 trtol=1
save v(vsrc) v(q)
let period = 1/256e3

* ------------------------------------------------------------------------------
* Trip point after a forced decision
* ------------------------------------------------------------------------------
* The first edge (1 us) decides a 50 mV input of either sign, the input then
* steps to the trial value while the latch is reset, and the second edge
* decides it. Each search finds the trip point after one kind of decision.
let change = 1e-6 + 0.6 * period
let decided = 1e-6 + period + 0.25u
let stop = decided + 0.1u
let width = 1
let repeat = 2
let prior = -50e-3
let results = vector(2)
let index = 0
while index < 2
  set low = -100e-3
  set high = 100e-3
  let step = 0
  while step < 14
    let middle = ($low + $high) / 2
    let first_p = prior / 2
    let first_n = -prior / 2
    let plus = middle / 2
    let minus = -middle / 2
    alter @vhalfp[pulse] = [ $&first_p $&plus $&change 1n 1n $&width $&repeat ]
    alter @vhalfn[pulse] = [ $&first_n $&minus $&change 1n 1n $&width $&repeat ]
    tran 1n $&stop
    let half = v(vsrc)[0] / 2
    meas tran decision find v(q) at=$&decided
    if decision > half
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end
  let results[index] = ($low + $high) / 2
  let prior = 50e-3
  let index = index + 1
end

* threshold after a low decision, then after a high one
let after_low_mv = results[0] * 1e3
let after_high_mv = results[1] * 1e3
let offset_mv = (after_low_mv + after_high_mv) / 2
let hysteresis_mv = after_low_mv - after_high_mv
echo "after_low_mv = $&after_low_mv"
echo "after_high_mv = $&after_high_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
