* ota_tail: tail current of ota1 and ota2, read at their outputs
* ==============================================================================
* ota_tail.sp : tail current of both OTAs, input pair fully steered
* ==============================================================================
* The outputs are held at vcm and the inputs are split by 0.6 V about vcmi,
* so the whole tail current flows into one folding node. The two output
* currents then differ by close to the tail current (ota2 at tt: 0.957 uA
* against 0.994 uA in its tail device), for as long as the steered side's
* cascode conducts, and that difference is what slews an integrator.

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------
vsup     vsx    0      {vdd}
rsup     vsx    vdd    1
vcmx     vcm    0      0.9
xbias    vdd 0 vbp vbpc vbnc vbn vcmi                 bias

* ------------------------------------------------------------------------------
* Inputs split about vcmi, outputs held at vcm, sinks at their bias
* ------------------------------------------------------------------------------
vsplitp  inp    vcmi   dc 0.3
vsplitn  inn    vcmi   dc -0.3
vhold1p  out1p  vcm    0
vhold1n  out1n  vcm    0
vhold2p  out2p  vcm    0
vhold2n  out2n  vcm    0

xota1    vdd 0 inp inn out1p out1n vbn vbp vbpc vbnc  ota1
xota2    vdd 0 inp inn out2p out2n vbn vbp vbpc vbnc  ota2

.control
op
let ota1_one = abs(i(vhold1p) - i(vhold1n))
let ota2_one = abs(i(vhold2p) - i(vhold2n))
set ota1_one = $&ota1_one
set ota2_one = $&ota2_one

* the other way
alter vsplitp dc = -0.3
alter vsplitn dc = 0.3
op
let ota1_ua = 0.5e6 * ($ota1_one + abs(i(vhold1p) - i(vhold1n)))
let ota2_ua = 0.5e6 * ($ota2_one + abs(i(vhold2p) - i(vhold2n)))
let vcmi_v = v(vcmi)

echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
echo "vcmi_v = $&vcmi_v"
.endc
.end
