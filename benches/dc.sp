* dc: modulator at +0.5 FS, decoded level and power
* ==============================================================================
* dc.sp : decoded level at +0.5 FS and total power
* ==============================================================================

.param level = 0.5
.param long_record = 0
.include $ROOT/build/rtl/dsm_ctrl.spice
.include $ROOT/benches/modulator_drive.inc

* The 100 ns ceiling holds between edges only, where the OTAs settle under
* the step control anyway.

.control
save v(dout) v(valid) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.int_rst) v(xdut.y) i(vsupply) v(supply)
tran 20n 775u 0 100n

* power over the decoding window, cycles 70 to 198
let supply_power = -i(vsupply) * v(supply)
meas tran power_w avg supply_power from=273.4375u to=773.4375u
let power_uw = power_w * 1e6
echo "power_uw = $&power_uw"

wrdata bits.txt v(dout) v(xdut.x1p)-v(xdut.x1n) v(xdut.int_rst) v(xdut.y) v(valid) v(xdut.x2p)-v(xdut.x2n)
.endc
.end
