* offset: modulator at zero input, mismatch sample
* ==============================================================================
* offset.sp : decoded level at zero input
* ==============================================================================

.param level = 0
.include $ROOT/benches/modulator_drive.inc

* KLU takes a third off each step of this circuit. The 100 ns ceiling holds
* between edges only, where the OTAs settle under the step control anyway.
* bypass=1 skips a device's evaluation while its terminal voltages stay
* within the tolerances; it takes a quarter off the run (design failures,
* section 2.15) with the same timepoints and iterations.
* rshunt=1e12 (1 pS from every node to ground) keeps ngspice from moving a
* kit flip-flop's latch to its other state in one timepoint, which long
* records showed at the default tolerances (design failures, section 2.11).
.option klu bypass=1 rshunt=1e12

.control
save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.int_rst) v(xdut.y)
tran 20n 752u 0 100n
wrdata bits.txt v(dout) v(xdut.x1p)-v(xdut.x1n) v(xdut.int_rst) v(xdut.y)
.endc
.end
