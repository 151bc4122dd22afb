* startup: bias start-up from a fast and a slow supply ramp
* ==============================================================================
* startup.sp : bias start-up time after the supply reaches 1.71 V
* ==============================================================================

.param tramp  = 10u
.csparam vfinal = {vdd}

* With vstart at 1.5 V (--at vstart=1.5) the ramp begins with the bias already
* running, so both times must read zero.
.param vstart = 0

* ------------------------------------------------------------------------------
* Supply ramp through 1 ohm
* ------------------------------------------------------------------------------
vsup   vsrc  0  pwl(0 {vstart} {tramp} {vdd})
rsup   vsrc  vdd  1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias  vdd 0 vbp vbpc vbnc vbn vcmi  bias

* ------------------------------------------------------------------------------
* Representative loads
* ------------------------------------------------------------------------------
* 24 source units on vbp, 12 of them under the cascodes on vbpc. Two sinks on
* vbn under two of the 12 cascodes on vbnc, the other ten load vbnc only.

.subckt source_cascoded vdd vbp vbpc out
xsource  mid  vbp   vdd  vdd  sky130_fd_pr__pfet_01v8  W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xcasc    out  vbpc  mid  vdd  sky130_fd_pr__pfet_01v8  W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

.subckt source_plain vdd vbp out
xsource  out  vbp   vdd  vdd  sky130_fd_pr__pfet_01v8  W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

.subckt sink_cascoded vss vbn vbnc out
xsink    mid  vbn   vss  vss  sky130_fd_pr__nfet_01v8  W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcasc    out  vbnc  mid  vss  sky130_fd_pr__nfet_01v8  W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

.subckt cascode_gate vss vbnc
xcasc    vss  vbnc  vss  vss  sky130_fd_pr__nfet_01v8  W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

vmeas_a  load_a  0      0
vmeas_b  load_b  0      0
vmeas_n  vdd     load_n 0

xpa1  vdd vbp vbpc load_a  source_cascoded
xpa2  vdd vbp vbpc load_a  source_cascoded
xpa3  vdd vbp vbpc load_a  source_cascoded
xpa4  vdd vbp vbpc load_a  source_cascoded
xpa5  vdd vbp vbpc load_a  source_cascoded
xpa6  vdd vbp vbpc load_a  source_cascoded
xpa7  vdd vbp vbpc load_a  source_cascoded
xpa8  vdd vbp vbpc load_a  source_cascoded
xpa9  vdd vbp vbpc load_a  source_cascoded
xpa10 vdd vbp vbpc load_a  source_cascoded
xpa11 vdd vbp vbpc load_a  source_cascoded
xpa12 vdd vbp vbpc load_a  source_cascoded

xpb1  vdd vbp load_b  source_plain
xpb2  vdd vbp load_b  source_plain
xpb3  vdd vbp load_b  source_plain
xpb4  vdd vbp load_b  source_plain
xpb5  vdd vbp load_b  source_plain
xpb6  vdd vbp load_b  source_plain
xpb7  vdd vbp load_b  source_plain
xpb8  vdd vbp load_b  source_plain
xpb9  vdd vbp load_b  source_plain
xpb10 vdd vbp load_b  source_plain
xpb11 vdd vbp load_b  source_plain
xpb12 vdd vbp load_b  source_plain

xn1   0 vbn vbnc load_n  sink_cascoded
xn2   0 vbn vbnc load_n  sink_cascoded
xc3   0 vbnc  cascode_gate
xc4   0 vbnc  cascode_gate
xc5   0 vbnc  cascode_gate
xc6   0 vbnc  cascode_gate
xc7   0 vbnc  cascode_gate
xc8   0 vbnc  cascode_gate
xc9   0 vbnc  cascode_gate
xc10  0 vbnc  cascode_gate
xc11  0 vbnc  cascode_gate
xc12  0 vbnc  cascode_gate

* cmfb reference on vbn, both sides' top plates on vcmi
cvbn   vbn   0  0.5p
cvcmi  vcmi  0  4p

.control
* the core current is read as the drop across its resistor
save vsrc vmeas_a#branch vmeas_b#branch vmeas_n#branch xbias.nres

* ------------------------------------------------------------------------------
* Reference currents of the started bias against supply
* ------------------------------------------------------------------------------
* The sweep runs down from above the final supply, so every point continues
* from the started solution of the one before. A ramp that ends below 1.71 V
* is judged from its end.
let vcross = vfinal - 1e-4
if vcross > 1.71
  let vcross = 1.71
end
let vstep = 1e-3
let vlow  = vcross - 0.02
let vhigh = vfinal + 0.02
dc vsup $&vhigh $&vlow -$&vstep

setplot const
let ref_v    = dc1.vsrc
let ref_a    = dc1.vmeas_a#branch
let ref_b    = dc1.vmeas_b#branch
let ref_n    = dc1.vmeas_n#branch
let ref_core = dc1.xbias.nres
let nref     = length(ref_v)
let vtop     = ref_v[0]

* ------------------------------------------------------------------------------
* Fast and slow ramps
* ------------------------------------------------------------------------------
foreach tramp_value 10u 1m
  alterparam tramp = $tramp_value
  reset
  let tgrid = $tramp_value / 2e4
  if tgrid < 10n
    let tgrid = 10n
  end
  let tend = $tramp_value + 40u
  let tmax = tgrid * 10
  tran $&tgrid $&tend 0 $&tmax
  linearize vsrc vmeas_a#branch vmeas_b#branch vmeas_n#branch xbias.nres

  * each current against the sweep at the instantaneous supply, 1% band
  let npt = length(time)
  let cur_a    = vmeas_a#branch
  let cur_b    = vmeas_b#branch
  let cur_n    = vmeas_n#branch
  let cur_core = xbias.nres
  let tcross = -1
  let tbad   = -1
  let k = 0
  while k < npt
    let vnow = vsrc[k]
    if tcross < 0
      if vnow >= vcross
        let tcross = time[k]
      end
    end
    if tcross >= 0
      let pos = (vtop - vnow) / vstep
      if pos < 0
        let pos = 0
      end
      if pos > nref - 2
        let pos = nref - 2
      end
      let j = floor(pos)
      let f = pos - j
      let ia = ref_a[j] + f * (ref_a[j+1] - ref_a[j])
      let ib = ref_b[j] + f * (ref_b[j+1] - ref_b[j])
      let in = ref_n[j] + f * (ref_n[j+1] - ref_n[j])
      let ic = ref_core[j] + f * (ref_core[j+1] - ref_core[j])
      let worst = abs(cur_a[k] / ia - 1)
      let worst = max(worst, abs(cur_b[k] / ib - 1))
      let worst = max(worst, abs(cur_n[k] / in - 1))
      let worst = max(worst, abs(cur_core[k] / ic - 1))
      if worst > 0.01
        let tbad = time[k]
      end
    end
    let k = k + 1
  end

  * never crossing or never settling reads as the whole run
  if tcross < 0
    let tcross = 0
    let tbad = tend
  end
  if tbad < tcross
    let tbad = tcross
  end
  let settle = (tbad - tcross) * 1e6
  if $tramp_value < 100u
    set settle_fast = $&settle
    wrdata ramp_fast.txt vsrc cur_a cur_b cur_n cur_core
  else
    set settle_slow = $&settle
    wrdata ramp_slow.txt vsrc cur_a cur_b cur_n cur_core
  end
end

setplot const
let time_fast_us = $settle_fast
let time_slow_us = $settle_slow
let time_us = max(time_fast_us, time_slow_us)
echo "time_fast_us = $&time_fast_us"
echo "time_slow_us = $&time_slow_us"
echo "time_us = $&time_us"
.endc
.end
