* offset: modulator at zero input, mismatch sample
* ==============================================================================
* offset.sp : decoded level at zero input
* ==============================================================================

.param level = 0
.param long_record = 0
* dsm_ctrl runs from its RTL here, since the decoded level of a mismatch
* sample does not depend on its transistors (the agreement keeps them)
.include $ROOT/build/rtl/dsm_ctrl_cosim.spice
.include $ROOT/benches/modulator_drive.inc

* The 100 ns ceiling holds between edges only, where the OTAs settle under
* the step control anyway.

.control
save v(dout) v(valid) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.int_rst) v(xdut.y)
tran 20n 775u 0 100n
wrdata bits.txt v(dout) v(xdut.x1p)-v(xdut.x1n) v(xdut.int_rst) v(xdut.y) v(valid) v(xdut.x2p)-v(xdut.x2n)
.endc
.end
