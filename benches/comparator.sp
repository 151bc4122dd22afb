* comparator bench: offset, decision delay, power
* ==============================================================================
* comparator.sp : offset, delay and power of the comparator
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
* A 1 mV decision is lost in the default 1e-3 Newton tolerance, so tighten it.
option reltol=1e-5 trtol=1
save v(vsrc) i(vsup) v(clk) v(q) v(inp) v(inn)
let period = 1/256e3

* ------------------------------------------------------------------------------
* Offset, binary search over one decision a step
* ------------------------------------------------------------------------------
* Every step restarts from a reset latch, so no decision depends on the last.
* The range holds the mismatch samples, whose offsets reach 21 mV.
set broken = 0
set low = -100e-3
set high = 100e-3
let step = 0
while step < 16
  let middle = ($low + $high) / 2
  let plus = middle / 2
  let minus = -middle / 2
  alter @vhalfp[pulse] = [ $&plus $&plus 0 1n 1n 1u 2u ]
  alter @vhalfn[pulse] = [ $&minus $&minus 0 1n 1n 1u 2u ]
  tran 1n 1.3u
  let half = v(vsrc)[0] / 2
  let decision = -1
  meas tran decision find v(q) at=1.25u
  if decision < -0.5
    set broken = 1
  end
  if decision > half
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let step = step + 1
end
let offset = ($low + $high) / 2
let offset_mv = offset * 1e3

* ------------------------------------------------------------------------------
* Delay and power, 1 mV overdrive of alternating sign
* ------------------------------------------------------------------------------
let plus = (offset + 1e-3) / 2
let minus = (offset - 1e-3) / 2
let change = 1e-6 + 0.75 * period
let width = period - 1e-9
let repeat = 2 * period
alter @vhalfp[pulse] = [ $&plus $&minus $&change 1n 1n $&width $&repeat ]
let minus_n = -plus
let plus_n = -minus
alter @vhalfn[pulse] = [ $&minus_n $&plus_n $&change 1n 1n $&width $&repeat ]
tran 1n 25u

let half = v(vsrc)[0] / 2
let period = 1/256e3
let slowest = 0
let cycle = 1
while cycle < 6
  let t0 = 1e-6 + cycle * period - 5e-9
  meas tran edge when v(clk)=$&half rise=1 td=$&t0
  let settle = 1
  meas tran settle when v(q)=$&half cross=1 td=$&t0
  let lag = settle - edge
  if lag > slowest
    let slowest = lag
  end
  let cycle = cycle + 1
end
let delay_ns = slowest * 1e9

let t1 = 1e-6 + 2 * period - 10e-9
let t2 = t1 + 4 * period
let supply = -v(vsrc) * i(vsup)
meas tran supply_w avg supply from=$&t1 to=$&t2
let power_uw = supply_w * 1e6

if $broken = 0
  echo "offset_mv = $&offset_mv"
end
echo "delay_ns = $&delay_ns"
echo "power_uw = $&power_uw"
.endc
.end
