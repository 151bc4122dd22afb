* long: modulator with a -3 dBFS sine, 1344 cycles
* ==============================================================================
* long.sp : -3 dBFS sine record for the whole-circuit solver check
* ==============================================================================

.param level = 0
.param long_record = 1
.include $ROOT/build/rtl/dsm_ctrl.spice
.include $ROOT/benches/modulator_drive.inc

* At the default tolerances, and at trtol=1, the kit flip-flops of dsm_ctrl
* were now and then mis-solved past about 1100 cycles and pulsed int_rst:
* the slave latch of a synchroniser flip-flop jumped to its other state in
* one timepoint with its clock low (design failures, section 2.11). At
* reltol=3e-4 with bypass=1 the event came back at cycle 1151 in every run;
* rshunt=1e12 (1 pS from every node to ground) removed it at 1.10 times the
* CPU time. The drive file sets klu and rshunt, leaves bypass off, and takes
* reltol=3e-4 for this record from long_record.

.control
* 0.318 V a side is 0.707 of the 0.45 V a side of full scale. 250 Hz is
* exactly one period in 1024 cycles of the 256 kHz clock.
alter @vinp_src[sin] = [ 0.9  0.31820 250 0 0 0 ]
alter @vinn_src[sin] = [ 0.9 -0.31820 250 0 0 0 ]
save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.int_rst) v(xdut.y)
tran 20n 5.252m 0 100n
wrdata bits.txt v(dout) v(xdut.x1p)-v(xdut.x1n) v(xdut.int_rst) v(xdut.y)
.endc
.end
