===========================================
amploopmodulator: datasheet
===========================================

1. Description
==============

amploopmodulator is a second-order discrete-time delta-sigma modulator on
SKY130 at 1.8 V, the ADC core of a loop-powered 4-20 mA transmitter. It
converts a 1 to 500 Hz sensor band at OSR 256 from a 256 kHz clock to a 1-bit
stream. The loop is Boser-Wooley with the first state scaled by one half, and
both integrators are fully differential switched-capacitor integrators in the
MDAC style: Cs1 samples the input in phase 1 and is switched to vrefp or vrefn
in phase 2, so the input and the feedback share one capacitor.

The loop equations, in units of the full scale (FS, 0.9 V differential), are
x1[n+1] = x1[n] + a1 (u[n] - y[n]) with a1 = 1/4, x2[n+1] = x2[n] + a2 (x1[n]
- r y[n]) with a2 = 1/2 and r = 1/2, and y[n] = sign(x2[n]).

Every figure in this datasheet is from the schematic (transistors of the kit,
no layout extracted yet) unless it says otherwise. Noise is an estimate from
.noise, because ngspice has no periodic noise analysis.

2. Blocks
=========

The blocks and their main sizes are listed in the following table. The
operating figures in it come from block runs made while each block was
designed, on scratch decks that are not kept.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Content
   * - bias
     - ``xschem/bias.sch``
     - Beta-multiplier in weak inversion on 93 kohm of res_high_po
       (0.52 uA a branch at tt), start-up, triode-replica cascode voltages,
       vcmi from a resistor and lvt diode with 5 pF of MIM decoupling.
       2.35 uA in all at tt.
   * - ota1
     - ``xschem/ota1.sch``
     - Folded cascode, pfet_01v8_lvt pair W/L 40/2, 5 uA tail, 2.5 uA
       branches, NMOS sinks W/L 30/15 driven by cmc, PMOS sources W/L 60/6,
       NMOS cascodes at L = 2 um.
   * - ota2
     - ``xschem/ota2.sch``
     - The same topology at 1 uA tail, bias unit sizes, lvt pair W/L 5/1.
   * - cmfb
     - ``xschem/cmfb.sch``
     - Switched-capacitor common-mode feedback, 0.2 pF sense and 0.1 pF
       refresh capacitors; refresh across the outputs in p1, recharged to
       vcm and vbn in p2.
   * - tgate
     - ``xschem/tgate.sch``
     - nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 2/0.35, 3.9 kohm at 0.9 V (tt),
       10.3 kohm at ss_cold.
   * - comparator
     - ``xschem/comparator.sch``
     - StrongARM latch with an NMOS pair W/L 2/0.3, buf_1 stages and a
       nand2_1 SR latch.
   * - clkgen
     - ``xschem/clkgen.sch``
     - Kit cells only: cross-coupled nor2 gates, 7 dlygate4sd3_1 in each gap
       chain and 3 for each delayed phase, inv_2 drivers, nand2_2 DAC select.
   * - integrator1
     - ``spice/integrator1.sp``
     - ota1, cmfb, Cs1 = 4 and Ci1 = 16 units of 0.5 pF a side, switches,
       reset switches (inputs to vcmi, outputs to vcm, cmc to vbn).
   * - integrator2
     - ``spice/integrator2.sp``
     - ota2, cmfb, Cs2a = Cs2b = 1 and Ci2 = 4 units of 0.25 pF a side.
   * - dsm_ctrl
     - ``rtl/dsm_ctrl.sv``
     - Output register on the falling clock edge and a two-stage reset
       release, synthesised by Yosys to sky130_fd_sc_hd cells.
   * - amploop_dsm
     - ``spice/amploop_dsm.sp``
     - The top level, with a clkbuf_2 on the clock of the logic.

3. Electrical characteristics
=============================

The characteristics below were printed by one sign-off run,
``signoff run signoff/modulator.toml`` on 2026-12-23 (the run that .ci/run
makes), over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res
and cap high) and ff_hot (ff, 1.89 V, 125 C, res and cap low). The rows are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Decoded DC level at +0.5 FS, error (dc_level)
     - within 1.5% FS
     - 0.048%
     - 0.048%
     - -0.048%
   * - Decoded levels at -0.7, 0, +0.7 FS, worst error (transfer)
     - at most 1.5% FS, tt
     - 0.096%
     - not run
     - not run
   * - Total power (power)
     - at most 36 uW, tt
     - 26.3 uW
     - 19.2 uW (not bound)
     - 41.8 uW (not bound)
   * - In-band input noise, 1 to 500 Hz, estimate (noise)
     - at most 20 uVrms
     - 12.3 uV
     - 10.5 uV
     - 14.6 uV
   * - ota1 DC gain, integrating phase (ota1_gain)
     - at least 60 dB
     - 80.5 dB
     - 80.3 dB
     - 78.9 dB
   * - ota1 phase margin, phase 2 and phase 1
     - at least 60 deg
     - 92.1 / 82.8
     - 92.3 / 84.2
     - 92.0 / 82.5
   * - ota1 common-mode phase margin, phase 2 and phase 1
     - at least 60 deg
     - 87.3 / 82.2
     - 87.1 / 81.7
     - 87.5 / 83.1
   * - ota2 phase margin, phase 2 and phase 1
     - at least 60 deg
     - 89.8 / 89.3
     - 90.1 / 89.7
     - 89.7 / 89.1
   * - ota2 common-mode phase margin, phase 2 and phase 1
     - at least 60 deg
     - 88.2 / 84.8
     - 88.5 / 83.8
     - 88.2 / 85.5
   * - Bias start-up after 1.71 V (startup)
     - under 20 us
     - 0.78 us
     - 2.76 us
     - 1.06 us
   * - Non-overlap gap (clock_gap)
     - at least 2 ns
     - 3.01 ns
     - 2.51 ns
     - 2.43 ns
   * - Delayed-phase fall (clock_delay)
     - at least 1 ns
     - 1.75 ns
     - 1.75 ns
     - 1.42 ns
   * - Offset spread at zero input, 8 mismatch samples (offset_sigma)
     - reported, not bound
     - 0.26% FS
     - not run
     - not run

The power at ss_cold and ff_hot comes from the dc bench of the same run and
is not bound by the specification. The model, agreement, logic and flow rows
are not built yet and stand in signoff/pending.

The noise estimate at tt is made up of 7.6 uV of ota1 noise integrated over
1 to 500 Hz at its own input, 7.9 uV of sampled white noise (68 nV/rtHz over
4 tau OSR with tau = 73 ns), and 5.7 uV of kT/C of Cs1
(``signoff sim signoff/modulator.toml noise --corner tt``).

4. Verification runs
====================

4.1 Largest first-integrator step
---------------------------------

With y tied high, the first cycle after reset integrates u = -0.707 FS minus
1 FS, the largest step of the loop. The step bench prints the time from the
rise of p2 to 90% of the step and the differential summing-node voltage when
p2 falls, as given in the following table
(``signoff sim signoff/modulator.toml step --corner C``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (FS)
     - 90% time (us)
     - Summing node at p2 fall (mV)
   * - tt
     - -0.4258
     - 0.70
     - 0.038
   * - ss_cold
     - -0.4266
     - 1.04
     - 0.045
   * - ff_hot
     - -0.4257
     - 0.45
     - 0.25

The ideal step is -0.4268 FS. The slow corner takes 1.04 us of the 1.93 us
phase, close to the 1.05 us estimated in the architecture, section 5. The
comparison with the model's slew-then-linear law waits for the model.

4.2 Bias start-up on both ramps
-------------------------------

The startup bench ramps the supply in 10 us and in 1 ms and judges each
bias current against its .dc value at the instantaneous supply. At ff_hot
the readings in the following table were printed by
``signoff sim signoff/modulator.toml startup --corner ff_hot`` with the
options given.

.. list-table::
   :header-rows: 1

   * - Run
     - 10 us ramp (us)
     - 1 ms ramp (us)
   * - ramps ending at 1.89 V
     - 1.06
     - 0
   * - ramps ending at 1.71 V (``--at vdd=1.71``)
     - 0.10
     - 0
   * - ramp from 1.5 V with the bias running (``--at vstart=1.5``)
     - 0
     - 0

The two slow ramps agree within 1 us, and a bias that is already running
reads zero.

4.3 Clock generator at every corner
-----------------------------------

The clkgen bench of the sign-off run gave the gaps and delays of section 3.
At the crossings outside the sign-off corners the clock generator gave a gap
of 2.90 ns and a delay of 1.83 ns at ss, 1.71 V, 125 C, 2.89 ns and 1.67 ns at
ff, 1.71 V, 125 C, and 2.18 ns and 1.31 ns at ff, 1.89 V, -40 C, the smallest
gap seen (clkgen bench runs at scratch corners, not kept).

4.4 Run times
-------------

The wall time of each bench in the sign-off run is given in the README. The
longest was 6.5 min (dc at ss_cold, up to eight benches at a time). One
whole-circuit transient of 192 cycles at tt took 4 min 28 s alone on one
thread (``make sim-tt``).

5. Known limitations
====================

At the hot corners the bias leaves 0.35 to 0.37 V across the OTA sources and
sinks, so at the low edge of the output swing (vcm - 0.4 V) the NMOS cascode
of ota1 keeps about 0.13 V. ota1's gain with the outputs at vcm +/- 0.4 V
(figure out_swing_gain_db of the ota1 bench in the sign-off run) is 77.4 dB at
tt, 78.7 dB at ss_cold and 64.4 dB at ff_hot, against the 70 dB that the
distortion budget asks for. In the kit's models the off pfet_01v8_hvt inside
dlygate4sd3_1 leaks about 0.93 uA at ss and 125 C, which adds about 32 uW to
the supply at that crossing.
