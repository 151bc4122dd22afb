* ==============================================================================
* bench_sources.inc : supply, references and input of the modulator benches
* ==============================================================================
* The caller sets .param level, the differential input in FS.

.param period  = 3.90625u
.param vcm_dc  = 0.9

vsupply   supply   0        {vdd}
rsupply   supply   vdd      1

vcm_src   vcm_s    0        {vcm_dc}
rcm       vcm_s    vcm      100
ccm       vcm      0        100n

vrefp_src vrefp_s  0        {vcm_dc + vref/2}
rrefp     vrefp_s  vrefp    100
crefp     vrefp    0        100n

vrefn_src vrefn_s  0        {vcm_dc - vref/2}
rrefn     vrefn_s  vrefn    100
crefn     vrefn    0        100n

vinp_src  inp_s    0        {vcm_dc + level*vref/2}
rinp      inp_s    inp      1k
vinn_src  inn_s    0        {vcm_dc - level*vref/2}
rinn      inn_s    inn      1k
