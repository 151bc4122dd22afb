* long: modulator with a -3 dBFS sine, 1344 cycles
* ==============================================================================
* long.sp : -3 dBFS sine record for the whole-circuit solver check
* ==============================================================================

.param level = 0
.include $ROOT/benches/modulator_drive.inc

* At the default tolerances, and at trtol=1, the kit flip-flops of dsm_ctrl
* were now and then mis-solved past about 1100 cycles and pulsed int_rst
* (design failures, section 2.11). reltol=1e-4 kept such a record clean on
* the schematic at about 3.4 times the run time, but did not finish within
* four hours on the merged extraction; reltol=3e-4 kept it clean on the
* merged extraction at 1.6 times, and is this bench's setting, with the
* sign-off decks' bypass=1 (design failures, section 2.15).
.option klu bypass=1 reltol=3e-4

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
