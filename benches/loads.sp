* loads: capacitance on the integrator outputs and summing nodes in phase 2
* ==============================================================================
* loads.sp : node capacitances of both integrators while they integrate
* ==============================================================================
* Each node is driven by a differential AC current at the operating point of
* phase 2, and its capacitance is read from the imaginary part of its
* admittance. The summing nodes are held at AC ground while the outputs are
* read, so each OTA passes no signal current and only its own device
* capacitance loads its output.

.param level = 0
.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2_network.sp
.include $ROOT/spice/integrator2.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
.include $ROOT/benches/bench_sources.inc

* phase 2 with y = +1, reset open
vhigh     high     0        {vdd}
xbias     vdd 0 vbp vbpc vbnc vbn vcmi                         bias
xint1     vdd 0 inp inn vrefp vrefn vcm vcmi x1p x1n
+         0 high 0 high high 0 high 0 high 0 0 high
+         0 high vbp vbpc vbnc vbn                             integrator1
xint2     vdd 0 x1p x1n vrefp vrefn vcm vcmi x2p x2n
+         0 high 0 high high 0 high 0 high 0 0 high
+         0 high vbp vbpc vbnc vbn                             integrator2
xcmp      vdd 0 x2p x2n 0 y yb                                 comparator

* Wires of the top level on x1 and x2, read from its netlist
.include wires.sp

* ------------------------------------------------------------------------------
* DC paths for the floating nodes
* ------------------------------------------------------------------------------
* The summing nodes and cmc only see capacitors. A 1 TH inductor from a
* sensing source sets each one's DC level and is open at the test frequency.
bsum1p    dsum1p   0        v = v(x1p) - v(vcm) + v(vcmi)
lsum1p    dsum1p   xint1.sum_p   1e12
bsum1n    dsum1n   0        v = v(x1n) - v(vcm) + v(vcmi)
lsum1n    dsum1n   xint1.sum_n   1e12
bcmc1     dcmc1    0        v = (v(x1p) + v(x1n))/2 - v(vcm) + v(vbn)
lcmc1     dcmc1    xint1.cmc     1e12
bsum2p    dsum2p   0        v = v(x2p) - v(vcm) + v(vcmi)
lsum2p    dsum2p   xint2.sum_p   1e12
bsum2n    dsum2n   0        v = v(x2n) - v(vcm) + v(vcmi)
lsum2n    dsum2n   xint2.sum_n   1e12
bcmc2     dcmc2    0        v = (v(x2p) + v(x2n))/2 - v(vcm) + v(vbn)
lcmc2     dcmc2    xint2.cmc     1e12

* ------------------------------------------------------------------------------
* AC grounds and test currents
* ------------------------------------------------------------------------------
* Each ground is 1 F while it holds its node and 1 aF while that node is read.
cg1p      xint1.sum_p   0   1
cg1n      xint1.sum_n   0   1
cg2p      xint2.sum_p   0   1
cg2n      xint2.sum_n   0   1
cgx1p     x1p           0   1e-18
cgx1n     x1n           0   1e-18
cgx2p     x2p           0   1e-18
cgx2n     x2n           0   1e-18

ix1p      0  x1p           dc 0 ac 0
ix1n      0  x1n           dc 0 ac 0 180
ix2p      0  x2p           dc 0 ac 0
ix2n      0  x2n           dc 0 ac 0 180
is1p      0  xint1.sum_p   dc 0 ac 0
is1n      0  xint1.sum_n   dc 0 ac 0 180
is2p      0  xint2.sum_p   dc 0 ac 0
is2n      0  xint2.sum_n   dc 0 ac 0 180

* The sensing sources leave the bias free to settle on a false solution with
* vcmi or vbn below ground, which ff_hot found with these two nodesets alone.
* The states' nodesets start the outputs at vcm, and the deck prints how far
* each output's common mode ends from it, so a false solution is refused.
.nodeset v(vcmi)=0.55 v(vbn)=0.6 v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9

.control
op
let x1_cm_mv = ((v(x1p) + v(x1n)) / 2 - v(vcm)) * 1e3
let x2_cm_mv = ((v(x2p) + v(x2n)) / 2 - v(vcm)) * 1e3
set x1_cm_mv = $&x1_cm_mv
set x2_cm_mv = $&x2_cm_mv

* each output, summing nodes grounded
alter ix1p acmag = 1
alter ix1n acmag = 1
ac lin 1 100k 100k
let x1_pf = imag(2 / (v(x1p) - v(x1n))) / (2 * pi * 100e3) * 1e12
set x1_pf = $&x1_pf
alter ix1p acmag = 0
alter ix1n acmag = 0

alter ix2p acmag = 1
alter ix2n acmag = 1
ac lin 1 100k 100k
let x2_pf = imag(2 / (v(x2p) - v(x2n))) / (2 * pi * 100e3) * 1e12
set x2_pf = $&x2_pf
alter ix2p acmag = 0
alter ix2n acmag = 0

* summing node of integrator2, its outputs grounded
alter cg2p = 1e-18
alter cg2n = 1e-18
alter cgx2p = 1
alter cgx2n = 1
alter is2p acmag = 1
alter is2n acmag = 1
ac lin 1 100k 100k
let sum2_pf = imag(2 / (v(xint2.sum_p) - v(xint2.sum_n))) / (2 * pi * 100e3) * 1e12
set sum2_pf = $&sum2_pf
alter is2p acmag = 0
alter is2n acmag = 0
alter cg2p = 1
alter cg2n = 1

* summing node of integrator1, its outputs grounded
alter cg1p = 1e-18
alter cg1n = 1e-18
alter cgx1p = 1
alter cgx1n = 1
alter is1p acmag = 1
alter is1n acmag = 1
ac lin 1 100k 100k
let sum1_pf = imag(2 / (v(xint1.sum_p) - v(xint1.sum_n))) / (2 * pi * 100e3) * 1e12
set sum1_pf = $&sum1_pf

echo "x1_cm_mv = $x1_cm_mv"
echo "x2_cm_mv = $x2_cm_mv"
echo "x1_pf = $x1_pf"
echo "x2_pf = $x2_pf"
echo "sum1_pf = $sum1_pf"
echo "sum2_pf = $sum2_pf"
.endc
.end
