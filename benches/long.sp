* long: modulator with a -3 dBFS sine, 1344 cycles
* ==============================================================================
* long.sp : -3 dBFS sine record for the whole-circuit solver check
* ==============================================================================

.param level = 0
.include $ROOT/benches/modulator_drive.inc

* With the default trtol the record's in-band residual was four times the
* ideal loop's, from the solver alone. trtol=1 brings it near the ideal
* loop's at 2.5 times the run time, which only this bench can afford.
.option klu trtol=1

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
