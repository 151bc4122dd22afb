* sine: modulator with a -3 dBFS sine, 4166 cycles
* ==============================================================================
* sine.sp : -3 dBFS sine record for the transistor-level spectrum
* ==============================================================================

.param level = 0
.param long_record = 0

* The spectrum does not depend on dsm_ctrl's transistors, so it runs from
* its RTL at half the CPU (datasheet, section 6.4); the long record keeps
* the kit cells, whose solver events it watches for. The long record's
* reltol=3e-4 is for the kit flip-flops, which the RTL replaces; at 3e-4
* ngspice stepped back behind d_cosim 2047 times in this record (design
* failures, section 2.27), so it runs at the default 1e-3 of the transfer
* and offset runs, which also take the RTL.
.include $ROOT/build/rtl/dsm_ctrl_cosim.spice
.include $ROOT/benches/modulator_drive.inc

.control
* 0.3182 V a side is 0.707 of the 0.45 V a side of full scale. 125 Hz is
* bin 2 of the 4096 cycles that follow the first cycle with valid high.
alter @vinp_src[sin] = [ 0.9  0.31820 125 0 0 0 ]
alter @vinn_src[sin] = [ 0.9 -0.31820 125 0 0 0 ]
save v(dout) v(valid) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.int_rst) v(xdut.y)
tran 20n 16.28m 0 100n
wrdata bits.txt v(dout) v(xdut.x1p)-v(xdut.x1n) v(xdut.int_rst) v(xdut.y) v(valid) v(xdut.x2p)-v(xdut.x2n)
.endc
.end
