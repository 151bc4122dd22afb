* ota1_offset: first OTA offset in integrator1, phase 2
* ==============================================================================
* ota1_offset.sp : input-referred offset of ota1 in its integrator
* ==============================================================================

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
* DC feedback
* ------------------------------------------------------------------------------
* Each summing node is held at vcmi plus its output's distance from vcm, and
* cmc at vbn plus the output common-mode error, as the charges on Ci1 and the
* sense capacitors hold them after a reset. This closes a DC loop around ota1,
* so at the operating point x1 equals its offset.
bsum_p    xint1.sum_p  0    v = v(x1p) - v(vcm) + v(vcmi)
bsum_n    xint1.sum_n  0    v = v(x1n) - v(vcm) + v(vcmi)
bcmc      xint1.cmc    0    v = (v(x1p) + v(x1n))/2 - v(vcm) + v(vbn)

* The loop also has solutions with the input pair fully steered, which the
* solver finds from a cold start, so it starts from balanced outputs.
.nodeset v(x1p)=0.9 v(x1n)=0.9

.control
op

let offset_mv = (v(xint1.sum_p) - v(xint1.sum_n)) * 1e3
let cm_error_mv = ((v(x1p) + v(x1n))/2 - v(vcm)) * 1e3
echo "cm_error_mv = $&cm_error_mv"

* A common mode far from vcm is a false operating point, whose offset would
* mean nothing, so the figure is left out and the run fails.
if abs(cm_error_mv) < 200
  echo "offset_mv = $&offset_mv"
else
  echo "ota1_offset: output common mode off by $&cm_error_mv mV, no offset"
end
.endc
.end
