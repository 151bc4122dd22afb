* ota1 in integrator1, loop gain in both phases
* ==============================================================================
* ota1.sp : ota1 gain, stability and operating point in integrator1
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vsup   vsx    0      {vdd}
rsup   vsx    vdd    1
vcmx   vcmx   0      0.9
rcm    vcmx   vcm    100
ccm    vcm    0      100n
vrpx   vrpx   0      {0.9+vref/2}
rrp    vrpx   vrefp  100
crp    vrefp  0      100n
vrnx   vrnx   0      {0.9-vref/2}
rrn    vrnx   vrefn  100
crn    vrefn  0      100n
vinpx  inpx   0      0.9
rinp   inpx   inp    1k
vinnx  innx   0      0.9
rinn   innx   inn    1k

.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator2_network.sp

* Bias
xbias  vdd 0 vbp vbpc vbnc vbn vcmi bias

* ------------------------------------------------------------------------------
* Static phases (set per phase in the control block)
* ------------------------------------------------------------------------------
vp1    ph1    0      0
vp1b   ph1b   0      0
vp1d   ph1d   0      0
vp1db  ph1db  0      0
vp2    ph2    0      0
vp2b   ph2b   0      0
vp2d   ph2d   0      0
vp2db  ph2db  0      0
vdp    dp     0      0
vdpb   dpb    0      0
vdn    dn     0      0
vdnb   dnb    0      0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xota   vdd 0 gip gin outp outn cmcg vbp vbpc vbnc ota1
xcmfb  vdd 0 outp outn cmcs vcm vbn ph1 ph1b ph2 ph2b cmfb

* Loop injection (Middlebrook): a series voltage and a shunt current at each
* break, run one after the other. The loops stay closed at DC.
vinjp  gin    sump   dc 0 ac 0
iinjp  0      sump   dc 0 ac 0
vinjn  gip    sumn   dc 0 ac 0 180
iinjn  0      sumn   dc 0 ac 0 180
vinjc  cmcg   cmcs   dc 0 ac 0
iinjc  0      cmcs   dc 0 ac 0

* The summing nodes and cmc have no DC path. Each 100 Mohm resistor carries
* the charge state of its capacitor (vcm - vcmi across Ci1, vcm - vbn across
* the sense capacitor) from a sensing source, so the outputs are not loaded
* and the off switches' leakage at 125 C moves the operating point by mV.
* Both paths act only below a few kHz, far under the loop crossover.
bqp    qp     0      v = v(outp) - v(vcm) + v(vcmi)
vswp   qp     qp2    0
rqp    qp2    sump   1e8
bqn    qn     0      v = v(outn) - v(vcm) + v(vcmi)
vswn   qn     qn2    0
rqn    qn2    sumn   1e8
bcq    cq     0      v = (v(outp) + v(outn))/2 - v(vcm) + v(vbn)
rcq    cq     cmcs   1e8

* ------------------------------------------------------------------------------
* Integrator1 network, and integrator2's as the load of x1
* ------------------------------------------------------------------------------
* ota2's summing nodes are held at vcmi here, since ota2 is a virtual ground.
* The reset switches are open (rst low).
xnet1  vdd 0 inp inn vrefp vrefn vcm vcmi sump sumn outp outn cmcs vbn
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb 0 vdd
+      tp tn bp bn                      integrator1_network
xnet2  vdd 0 outp outn vrefp vrefn vcm vcmi vcmi vcmi vcm vcm vbn vbn
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dp dpb dn dnb 0 vdd
+      t2p t2n                          integrator2_network

* Wiring of integrator1 outside ota1, read from its extraction by ota1.py
.include loads.sp

.control
let vs = @vsup[dc]
let gnd = 0

* ------------------------------------------------------------------------------
* Phase 2: integrating, Cs1 on the summing nodes and on vrefp/vrefn (y = +1)
* ------------------------------------------------------------------------------
alter vp1b  = vs
alter vp1db = vs
alter vp2   = vs
alter vp2d  = vs
alter vdp   = vs
alter vdnb  = vs

* integrating-phase operating point
op
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1e3
set cm_error_mv = $&cm_error_mv
* each device finger's current, listed by ota1.py from the extraction
.include branches.inc

* differential loop
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 20 1 1e9
let tv = -v(sump)/v(gin)
let ad = (v(outp)-v(outn))/(v(gip)-v(gin))
let admag = mag(ad)
meas ac a1 find admag at=1
meas ac fgbw when admag=1 fall=1
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 1 1e9
let ti = -1/i(vinjp) - 1
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
wrdata loop_phase2.txt tmag tph
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let gain_db = 20*log10(ac1.a1)
let gbw_mhz = ac1.fgbw/1e6
let pm_deg = 180 + phc
let loop_mhz = fc/1e6
set gain_db = $&gain_db
set gbw_mhz = $&gbw_mhz
set pm_deg = $&pm_deg
set loop_mhz = $&loop_mhz
alter iinjp acmag = 0
alter iinjn acmag = 0

* common-mode loop
alter vinjc acmag = 1
ac dec 20 1 1e9
let tv = -v(cmcs)/v(cmcg)
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 1 1e9
let ti = -1/i(vinjc) - 1
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let cm_pm_deg = 180 + phc
let cm_loop_mhz = fc/1e6
set cm_pm_deg = $&cm_pm_deg
set cm_loop_mhz = $&cm_loop_mhz
alter iinjc acmag = 0

* gain with the outputs held at vcm +/- 0.4 V
alter vswp = 0.4
alter vswn = -0.4
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 10 1 10
let ad = (v(outp)-v(outn))/(v(gip)-v(gin))
let admag = mag(ad)
meas ac a1 find admag at=1
let sw1 = a1
set sw1 = $&sw1
alter vswp = -0.4
alter vswn = 0.4
ac dec 10 1 10
let ad = (v(outp)-v(outn))/(v(gip)-v(gin))
let admag = mag(ad)
meas ac a1 find admag at=1
let sw1 = $sw1
let sw2 = a1
let out_swing_gain_db = 20*log10(sw2)
if sw1 < sw2
  let out_swing_gain_db = 20*log10(sw1)
end
set out_swing_gain_db = $&out_swing_gain_db
alter vinjp acmag = 0
alter vinjn acmag = 0
alter vswp = 0
alter vswn = 0

* ------------------------------------------------------------------------------
* Phase 1: holding, Cs1 off the summing nodes, x1 sampled onto Cs2a and Cs2b
* ------------------------------------------------------------------------------
alter vp1   = vs
alter vp1b  = gnd
alter vp1d  = vs
alter vp1db = gnd
alter vp2   = gnd
alter vp2b  = vs
alter vp2d  = gnd
alter vp2db = vs
alter vdp   = gnd
alter vdpb  = vs
alter vdn   = gnd
alter vdnb  = vs

alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 20 1 1e9
let tv = -v(sump)/v(gin)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 1 1e9
let ti = -1/i(vinjp) - 1
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
wrdata loop_phase1.txt tmag tph
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm_phase1_deg = 180 + phc
let loop_phase1_mhz = fc/1e6
set pm_phase1_deg = $&pm_phase1_deg
set loop_phase1_mhz = $&loop_phase1_mhz
alter iinjp acmag = 0
alter iinjn acmag = 0

alter vinjc acmag = 1
ac dec 20 1 1e9
let tv = -v(cmcs)/v(cmcg)
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 1 1e9
let ti = -1/i(vinjc) - 1
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let cm_pm_phase1_deg = 180 + phc
let cm_loop_phase1_mhz = fc/1e6
set cm_pm_phase1_deg = $&cm_pm_phase1_deg
set cm_loop_phase1_mhz = $&cm_loop_phase1_mhz

* ------------------------------------------------------------------------------
* Output range, phase 2
* ------------------------------------------------------------------------------
* The gain is read against the output that the operating point reached,
* since the outputs stop short of their targets once the OTA saturates.
alter iinjc acmag = 0
alter vp1   = gnd
alter vp1b  = vs
alter vp1d  = gnd
alter vp1db = vs
alter vp2   = vs
alter vp2b  = gnd
alter vp2d  = vs
alter vp2db = gnd
alter vdp   = vs
alter vdpb  = gnd
alter vdn   = gnd
alter vdnb  = vs
alter vinjp acmag = 1
alter vinjn acmag = 1
foreach level 0.000 0.025 0.050 0.075 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800
  alter vswp = $level
  alter vswn = -$level
  op
  let reached = v(outp) - v(outn)
  set reached = $&reached
  ac lin 1 1 1
  let admag = mag((v(outp)-v(outn))/(v(gip)-v(gin)))
  echo "swing_up $reached $&admag"
end
foreach level 0.000 0.025 0.050 0.075 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800
  alter vswp = -$level
  alter vswn = $level
  op
  let reached = v(outp) - v(outn)
  set reached = $&reached
  ac lin 1 1 1
  let admag = mag((v(outp)-v(outn))/(v(gip)-v(gin)))
  echo "swing_down $reached $&admag"
end
alter vinjp acmag = 0
alter vinjn acmag = 0
alter vswp = 0
alter vswn = 0

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "gain_db = $gain_db"
echo "pm_deg = $pm_deg"
echo "cm_pm_deg = $cm_pm_deg"
echo "pm_phase1_deg = $pm_phase1_deg"
echo "cm_pm_phase1_deg = $cm_pm_phase1_deg"
echo "gbw_mhz = $gbw_mhz"
echo "out_swing_gain_db = $out_swing_gain_db"
echo "loop_mhz = $loop_mhz"
echo "loop_phase1_mhz = $loop_phase1_mhz"
echo "cm_loop_mhz = $cm_loop_mhz"
echo "cm_loop_phase1_mhz = $cm_loop_phase1_mhz"
echo "cm_error_mv = $cm_error_mv"
.endc
.end
