* startup: bias start-up in the modulator held in reset, fast and slow supply ramps
* ==============================================================================
* startup.sp : bias start-up time after the supply reaches 1.71 V
* ==============================================================================
* The deck writes the records and benches/startup_post.py judges them. Each
* of vbp, vbpc, vbnc, vbn and vcmi must lie within 1% of its .dc value at the
* instantaneous supply, and so must the currents of the probes and the core.

.param tramp  = 10u
.param tslow  = 1m
.csparam tslow = {tslow}
.param vcm_dc = 0.9
.param level  = 0

* With vstart at 1.5 V (--at vstart=1.5) the ramp begins with the bias already
* running, so every time must read near zero.
.param vstart = 0
.csparam vfinal = {vdd}

.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2_network.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/amploop_dsm.sp
.include $ROOT/build/rtl/dsm_ctrl.spice

* same solver settings as the whole-circuit benches (modulator_drive.inc)
.option klu rshunt=1e12

* ------------------------------------------------------------------------------
* Supply ramp through 1 ohm
* ------------------------------------------------------------------------------
vsup      vsrc     0        pwl(0 {vstart} {tramp} {vdd})
rsup      vsrc     vdd      1

* ------------------------------------------------------------------------------
* References and input
* ------------------------------------------------------------------------------
* Each follows the supply until it reaches its own value and stays there, as
* a reference fed from the same supply would: none is ever above the supply,
* and none moves while a started bias is judged.
bcm       vcm_s    0        v = min(v(vsrc), vcm_dc)
rcm       vcm_s    vcm      100
brefp     vrefp_s  0        v = min(v(vsrc), vcm_dc + vref/2)
rrefp     vrefp_s  vrefp    100
brefn     vrefn_s  0        v = min(v(vsrc), vcm_dc - vref/2)
rrefn     vrefn_s  vrefn    100
binp      inp_s    0        v = min(v(vsrc), vcm_dc + level*vref/2)
rinp      inp_s    inp      1k
binn      inn_s    0        v = min(v(vsrc), vcm_dc - level*vref/2)
rinn      inn_s    inn      1k

* ------------------------------------------------------------------------------
* Modulator in reset, clock stopped low
* ------------------------------------------------------------------------------
* With the clock low phase 2 is closed and the reset ties the summing nodes to
* vcmi, so Cs1, Ci1, Cs2 and Ci2 of both integrators hang on vcmi, and cmc of
* both CMFBs on vbn.
vclk      clk_s    0        0
rclk      clk_s    clk      50
vrst      rst_s    0        0
rrst      rst_s    rst_n    50

xdut      vdd 0 inp inn vrefp vrefn vcm clk rst_n dout valid  amploop_dsm
cwdout    dout     0        20f
cwvalid   valid    0        20f

* ------------------------------------------------------------------------------
* Current probes
* ------------------------------------------------------------------------------
* vbpc, vbnc and vcmi set levels, so their voltage is the right reading. vbp
* and vbn set currents, and at the gm/Id of about 23 of the bias units a 1%
* band of their voltage still lets the current run 15% off. They are also read
* as the current of one bias unit whose gates are copied from the modulator's
* nets by unity-gain sources, so the probes load nothing.
ecp_vbp   pvbp     0        xdut.vbp   0  1
ecp_vbpc  pvbpc    0        xdut.vbpc  0  1
ecp_vbnc  pvbnc    0        xdut.vbnc  0  1
ecp_vbn   pvbn     0        xdut.vbn   0  1

vmeas_p   load_p   0        0
vmeas_n   vdd      load_n   0

* source unit (W/L 2/2) and its cascode (2/1), as in ota2 and the bias
xsrc      src_mid  pvbp     vdd    vdd  sky130_fd_pr__pfet_01v8  W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsrc_c    load_p   pvbpc    src_mid vdd sky130_fd_pr__pfet_01v8  W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* sink unit (1.5/2.5) under a cascode (1/1); the OTA sinks take vbn through cmc
xsnk      snk_mid  pvbn     0      0    sky130_fd_pr__nfet_01v8  W=1.5 L=2.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
xsnk_c    load_n   pvbnc    snk_mid 0   sky130_fd_pr__nfet_01v8  W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
* the core current is read as the drop across its resistor
save vsrc xdut.vbp xdut.vbpc xdut.vbnc xdut.vbn xdut.vcmi vmeas_p#branch vmeas_n#branch xdut.xbias.nres

* ------------------------------------------------------------------------------
* Started circuit against supply
* ------------------------------------------------------------------------------
* The sweep runs down from above the final supply, so every point continues
* from the started solution of the one before. It reaches 20 mV below 1.71 V,
* or below the ramp's end where that is lower.
let vhigh = vfinal + 0.02
let vlow  = vfinal - 0.02
if vlow > 1.69
  let vlow = 1.69
end
dc vsup $&vhigh $&vlow -1m
wrdata reference.txt vsrc xdut.vbp xdut.vbpc xdut.vbnc xdut.vbn xdut.vcmi vmeas_p#branch vmeas_n#branch xdut.xbias.nres

* ------------------------------------------------------------------------------
* Fast and slow ramps
* ------------------------------------------------------------------------------
* Each run goes on for 150 us after the ramp, so a slow output shows its own
* time up to there. The slow ramp is 1 ms, or tslow (--at tslow=10m).
foreach tramp_value 10u $&tslow
  alterparam tramp = $tramp_value
  reset
  let tgrid = $tramp_value / 2e4
  if tgrid < 10n
    let tgrid = 10n
  end
  let tend = $tramp_value + 150u
  let tmax = tgrid * 10
  if tmax > 500n
    let tmax = 500n
  end
  tran $&tgrid $&tend 0 $&tmax
  if $tramp_value < 100u
    wrdata ramp_fast.txt vsrc xdut.vbp xdut.vbpc xdut.vbnc xdut.vbn xdut.vcmi vmeas_p#branch vmeas_n#branch xdut.xbias.nres
  else
    wrdata ramp_slow.txt vsrc xdut.vbp xdut.vbpc xdut.vbnc xdut.vbn xdut.vcmi vmeas_p#branch vmeas_n#branch xdut.xbias.nres
  end
end
.endc
.end
