* noise: first integrator in phase 2, noise at ota1's input
* ==============================================================================
* noise.sp : .noise of integrator1 with its switches in phase 2
* ==============================================================================
* This is an estimate from .noise: ngspice has no periodic noise analysis.
* The post script refers the output noise to ota1's own input, integrates it
* over 1 to 500 Hz and adds the sampled white noise and kT/C.

.param level = 0
.include $ROOT/spice/integrator1_network.sp
.include $ROOT/spice/integrator1.sp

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

* ------------------------------------------------------------------------------
* DC paths for the floating nodes
* ------------------------------------------------------------------------------
* The summing nodes and cmc only see capacitors. A 1 TH inductor from a
* sensing source sets each one's DC level without loading it: it is a short at
* DC, noiseless, and 6 Tohm at 1 Hz against 20 Gohm of Ci1.
bsum_p    dsum_p   0        v = v(x1p) - v(vcm) + v(vcmi)
lsum_p    dsum_p   xint1.sum_p   1e12
bsum_n    dsum_n   0        v = v(x1n) - v(vcm) + v(vcmi)
lsum_n    dsum_n   xint1.sum_n   1e12
bcmc      dcmc     0        v = (v(x1p) + v(x1n))/2 - v(vcm) + v(vbn)
lcmc      dcmc     xint1.cmc     1e12

* The sensing sources tie the summing nodes to vcmi and cmc to vbn, so .op can
* settle on a false solution with vcmi or vbn below ground. The nodesets
* start the bias and the outputs near their values, and the deck prints how
* far the outputs' common mode ends from vcm, so a false solution is refused.
.nodeset v(vcmi)=0.55 v(vbn)=0.6 v(x1p)=0.9 v(x1n)=0.9

.control
op
let x1_cm_mv = ((v(x1p) + v(x1n)) / 2 - v(vcm)) * 1e3
echo "x1_cm_mv = $&x1_cm_mv"

* the input source only names the gain to which .noise refers its input noise
alter vinp_src acmag = 1

* output noise, referred later to ota1's input by the feedback factor
noise v(x1p, x1n) vinp_src dec 20 0.5 100meg
setplot noise1
wrdata output_noise.txt onoise_spectrum

* vcmi's own noise, which reaches x1 in common mode
noise v(vcmi) vinp_src dec 20 0.5 100meg
setplot noise3
wrdata vcmi_noise.txt onoise_spectrum

* each device's part of the output noise, white and in band
noise v(x1p, x1n) vinp_src dec 5 100k 300k 1
setplot noise6
print all > noise_devices_white.txt
noise v(x1p, x1n) vinp_src dec 20 1 500 1
setplot noise8
print all > noise_devices_band.txt
.endc
.end
