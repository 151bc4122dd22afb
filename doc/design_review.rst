=============================================
amploopmodulator: design review
=============================================

The architecture was reviewed before design by reading and calculation, and
again later by reading the architecture and the specification. The built
design was then reviewed by reading its netlists, benches, model and layout
with short block runs at the corners, and the changed plan once more by
reading and calculation. Each failing case found is listed below with its
severity, the fix or the reason for none, and the test or run that covers
it. No limit of the specification was eased by any fix.

1. Findings
===========

The findings of the reviews are given in the following table. Those marked
"not built yet" are open items of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold, u = -0.707 FS sampled with y = +1 kicks each ota1 output
       0.41 V the wrong way. A 4 uA tail slews the 1.8 pC step in 1.25 us
       and leaves 6.9 time constants of the 1.93 us phase.
     - medium
     - Tail 5 uA with 2.5 uA branches, load beyond Ci1 at most 0.6 pF
       (0.33 pF at ss_cold as built). The model is to use the slew-then-linear
       law from the step through Ci1.
     - Bench ``step`` at ss_cold (section 2), and ``tests/test_model.py``
       against the figure set of a recorded ss_cold run. The law gives the
       90% time within 0.6% (1.181 against 1.175 us) and, for the step that
       the bench takes again in cycle 8, a summing-node residual of 0.166
       against 0.140 mV. The first step after reset reads 0.202 mV, 2.5
       times the law, because ota1's output common mode is still 0.48 V
       below vcm there (design failures, section 2.21; R19).
   * - R2
     - Referred through Cs1, ngspice's input noise of integrator1 reads 5.5
       times ota1's own noise and would fail the 20 uV row on a circuit that
       meets it. Continuous-time .noise holds no sampled white noise.
     - medium
     - The noise bench refers the output noise to ota1's input by the
       feedback factor, integrates it over 1 to 500 Hz with unity gain, and
       adds the sampled white term and 4kT/(Cs1 OSR).
     - ``tests/test_noise.py``: known 1/f and white densities give the
       analytic figure, and a density 5.5 times high does not pass for it.
   * - R3
     - The 128-cycle triangular decoder errs by up to 0.2% FS near +0.5 FS,
       and two bitstreams of one input decode up to 0.4% apart.
     - medium
     - Decoder budget 0.2% inside the 0.6% design target of the DC level.
     - ``tests/test_decoder.py`` sweeps the ideal loop over 0.494 to
       0.506 FS and every window start (worst 0.17%, bound 0.2%), and checks
       the state-corrected level from two start states. The model takes
       ota1's offset with charge injection from its own integrator1
       transient, and ``tests/test_agreement.py`` reads a planted input
       error of +0.3% FS as 0.19 to 0.34% over 12 start states (the
       0.30 plus or minus 0.15% of the review).
   * - R4
     - A 65536-point record has 3.9 Hz bins and cannot hold the flicker
       noise below about 16 Hz, so the model SNDR would read high.
     - low
     - White noise in the time series, flicker added over exactly 1 to
       500 Hz from the measured density, tones on exact bins.
     - ``tests/test_model.py``: a 1/f source of known density with no tone
       gives the analytic 1 to 500 Hz noise (49.9 uV) within 0.5 dB, and
       white noise in the time series gives its band power within 0.5 dB.
   * - R5
     - On the 1 ms ramp at ff_hot the supply rises for 95 us after 1.71 V,
       and a bias that moves with the supply reads 42 us against its final
       value.
     - medium
     - Each current is judged against its .dc value at the instantaneous
       supply.
     - Bench ``startup`` at ff_hot with ramps ending at 1.71 V and 1.89 V,
       and a bias started by .ic (section 2).
   * - R6
     - The transfer deck in one ngspice job would take three whole-circuit
       runs in series, the longest chain of the sign-off run.
     - low
     - ``transfer`` is a command that runs its three levels as three ngspice
       processes at once. Every bench's wall time is measured.
     - Wall times of the sign-off run (section 2).
   * - R7
     - A 5 ns non-overlap gap at ff_hot takes about 46 delay cells in all,
       which slows every whole-circuit transient.
     - low
     - Gap at least 2 ns and delayed fall at least 1 ns at ff_hot.
     - Bench ``clkgen`` with rows ``clock_gap`` and ``clock_delay`` at every
       corner (section 2).
   * - R8
     - Stability was to be shown only in phase 2, but in phase 1 each OTA
       holds its state with a higher feedback factor and a lighter load. For
       ota2 the loop gain-bandwidth rises 3.6 times, and an ota2 with 62
       degrees in phase 2 would have about 37 degrees in phase 1.
     - medium
     - The ota benches also run both loops in phase 1 with that phase's
       loads, held by the project's rows ``ota1_pm_phase1``,
       ``ota1_cm_pm_phase1``, ``ota2_pm_phase1`` and ``ota2_cm_pm_phase1``
       (at least 60 degrees at every corner).
     - Benches ``ota1`` and ``ota2`` (section 2).
   * - R9
     - Summing the first loop equation gives mean(y) + change of x1 /
       (128 a1) = u for any bitstream, so a state-corrected agreement figure
       reads near zero even when the model's comparator or second
       integrator is wrong (y stuck at +1 decodes +1 and corrects to +0.5).
     - medium
     - The agreement row gates the difference of the two
       triangular-window levels, with the model started from the
       transistors' x1 and x2 at the first cycle with valid high. The
       state-corrected levels are printed only as a diagnostic.
     - Bench ``agreement`` at every corner. ``tests/test_agreement.py``: a
       model with its comparator sign flipped reads -150%, while its
       state-corrected level still agrees; the model against itself reads 0.
       ``tests/test_decoder.py`` shows the property on a stuck bitstream.

   * - R10
     - At +0.5 FS the loop falls into an 8-cycle pattern, and a DC level
       depends on the window's end states more than on the loop's gains. A
       model with a1 doubled read -0.29 to +0.10% against the ideal loop,
       inside the 0.5% agreement row.
     - medium
     - The agreement command also steps the model once from the record's
       states in each cycle and prints step_error_pct, the worse of the two
       states' rms error as a share of their rms step, held by the project
       row ``model_step`` at 5% at every corner.
     - Bench ``agreement`` (0.083% at tt, ``signoff sim`` of 2026-12-24,
       14:20 UTC). ``tests/test_agreement.py``: a1 doubled reads 100% and a2
       doubled 100% on x2, the model against itself 0.
   * - R11
     - The drawn integrator1 keeps every finger (ota1's 12 devices become
       90) and the settling counter adds kit flip-flops, so a whole-circuit
       run could exceed the 6 minutes of the CPU budget.
     - medium
     - Each step that adds devices is timed on one whole-circuit run before
       the next is built. The flat extraction took 8 min 50 s with other
       simulations running; the saved nodes were already the fewest, and a
       higher timestep ceiling saved 2 to 6%, so the whole-circuit benches
       simulate integrator1 from the extraction with its parallel fingers
       merged (``make merged``, signoff's ``extracted`` key): 4 min 13 s
       alone on one thread at tt (design failures, section 2.5). On a
       slower day the same run took 11 min 21 s alone. bypass=1 took a
       quarter off (design failures, section 2.15) until it mis-solved the
       settling count's flip-flops, and the decks now run without it
       (section 2.16). With the count (7 flip-flops and 10 gates, 27 kit
       cells in dsm_ctrl against 3) and 198 cycles, the dc run at tt took
       10 min 48 s of CPU with seven other simulations beside it, over the
       6 minutes of the budget.
     - Wall time of the dc bench at tt alone (``signoff sim
       signoff/modulator.toml dc --corner tt``, 2026-12-23, 18:43 UTC, and
       2026-12-24, 01:53 UTC), 24-cycle runs with ``rusage all``, and CI's
       total in the README (40 min 37 s at 02:26 UTC and 18 min 59 s at
       05:36 UTC on 2026-12-24, fresh clones, the second within the 30
       minutes that CI aims at; 49 min 3 s at 06:44 UTC held to two cores,
       over it; 68 min 58 s at 15:03 UTC on eight cores with the loop
       model, the agreement bench and the settling count, over it, listed
       in the pending list).
   * - R12
     - Once integrator1 is drawn, a deck that instances ota1 gets neither
       integrator1's network nor its extracted net loads, so the ota1 phase
       margins would keep typed-in loads after a re-route.
     - low
     - The network is a subcircuit of its own (``spice/integrator1_network.sp``).
       The ota1 bench is a command that lists ota1 and integrator1 and takes
       the wiring capacitance of the summing and output nets from this
       run's extraction, less ota1's own.
     - Bench ``ota1``, which prints the loads that it read (load_*_ff).
   * - R13
     - With valid rising 64 cycles after the release, a window from cycle
       64 holds cycles that the IP flags as unsettled.
     - low
     - Every window starts on the first cycle with valid high, and records
       run 198 cycles.
     - ``model.decoder.read_record``, used by every whole-circuit bench,
       fails a record in which valid is not low before cycle 70 and high
       from it. The logic bench checks valid against its own count in
       Icarus, on the RTL and on the gate netlist.
   * - R14
     - The startup bench left vcmi out of its criterion and loaded vbp with
       96 um2 of gate where the two integrators put about 776 um2 on it.
       With the real loads vcmi (0.25 uA into 760 kohm, 5 pF and the CMFB
       and hold capacitors) settled within 1% 57 us after 1.71 V at
       ss_cold, against the 20 us row.
     - high
     - The startup bench holds the whole modulator in reset with its clock
       stopped, and judges vbp, vbpc, vbnc, vbn and vcmi within 1% of
       their .dc values at the instantaneous supply, beside the currents
       of a source probe, a sink probe and the core. With the earlier bias
       it read 86.5, 76.5 and 72.0 us at tt, ss_cold and ff_hot (design
       failures, section 1.11). vcmi is now driven by an lvt follower at
       1 uA and vbn by four units, 31.0 uW in all at tt.
     - Bench ``startup`` at every corner on both ramps (7.08, 9.75 and
       4.22 us), at the five crossings (at most 9.57 us) and at ff_hot with
       a 10 ms ramp (datasheet, section 6.3). ``tests/test_startup.py``: a
       vcmi that never settles reads the whole run, beyond 20 us. The
       planted start-up fault reads 160 to 1150 us. No held-out ramp was
       run.
   * - R15
     - The stretch SNDR of 90.2 dB at tt was one noise seed. Twenty seeds
       give a mean of 89.77 dB with a spread of 0.41 dB, and the noise
       bins undercounted white noise by about 0.15 dB.
     - high
     - ``model.sndr_db`` is the SNDR of the power mean of the noise and
       distortion over 40 fixed seeds for each of three tones, all run as
       one array through the loop, and the worst tone is printed with the
       spread over the seeds. The noise sum fills the DC and tone bins
       with the mean of their neighbours (design failures, sections 2.18
       and 2.19). The stretch row reads 89.83 dB at tt and is printed as
       missed.
     - ``tests/test_spectrum.py``: white noise of known power reads within
       0.07 dB with and without a tone. ``tests/test_model.py``: the
       printed figure is the power mean of unequal per-seed figures in
       both orders. Bench ``model`` at every corner.
   * - R16
     - step.sp read the second integrator's slope with cross=1 and no sign
       check, and gave 96 V/us at ss_cold under the planted ota2 tail
       fault, a rate that the faulted ota2 can't give. The model accepted
       slew rates up to 1000 V/us.
     - medium
     - ``benches/step_post.py`` reads each slope from the point farthest
       against the step to the phase end, on crossings in the step's own
       direction, and prints no figure when none is found. The model
       refuses a slew rate above twice the tail current
       (``benches/ota_tail.sp``) over the load on each output, prints that
       bound, and accepts 0.001 to 10 V/us (design failures, section
       2.17).
     - ``tests/test_step_post.py``: a step of each sign, a ringing edge,
       the slow faulted edge and the cases that must fail. The planted ota2
       tail fault reads 68.07, 62.77 and 78.69 dB at tt, ss_cold and ff_hot
       in signoff's fault run (CI run ending 2026-12-25, 04:02 UTC).
   * - R17
     - The model typed in the phase width (1.93 us), the loads beyond the
       integrating capacitors (0.4 and 0.25 pF), the parasitic 0.1 pF, the
       swing limit (1.1 FS), ota2's swing gain and the noise feedback
       factor (16/20), where the specification asks for figures from the
       corner simulations.
     - medium
     - The model bench measures each at its corner and prints every
       parameter with the figure and run that set it: the phase from
       clkgen, the loads and both summing-node parasitics from AC readings
       of the nodes in the netlist that it simulates, the capacitors with
       the extracted wiring across their plates, the clipping levels and
       ota2's gain over its swing from sweeps of each OTA's held output,
       and the noise feedback factor from the capacitors. A missing,
       garbled or out-of-range figure stops it (design failures, sections
       2.22 and 2.23).
     - ``tests/test_model.py`` (every parameter from a figure, each figure
       missing or garbled) and ``tests/test_blocks.py`` (figure lines,
       capacitor and wire readings, the operating-point fallback); the
       model bench at tt, ss_cold and ff_hot (2026-12-25, 03:10 to
       03:20 UTC; datasheet, section 7.1).
   * - R18
     - ota1_offset.sp is an operating point with behavioural sources, so
       it holds no charge injection, while the agreement and the DC rows
       depend on the offset with injection.
     - low
     - A transient of integrator1 through its own switches and clock
       generator at zero input, reading the drift of x1 with y alternating
       over the integrator's gain from the same record.
     - The ota1 offset bench (``benches/ota1_offset.sp`` with
       ``benches/ota1_offset_post.py``, tested by
       ``tests/test_ota1_offset_post.py``) and its 30-sample mismatch run:
       a spread of 1.66 mV at tt against 1.68 mV from the operating point,
       and a planted 1 mV at ota1's input reads 1.004 mV (``signoff sim``
       of the bench, 2026-12-25, 02:22 to 02:34 UTC).
   * - R19
     - ota1's sources (12 and 6 a finger) and sinks do not follow the bias
       units (2 and 2). At ss_cold a branch carries 1.54 uA, under half
       the 3.46 uA tail, so a large step cuts the cascode off. The output
       common mode sits 20 to 38 mV below vcm, and the CMFB capacitors
       have their bottom plates on cmc. After reset ota1's outputs start
       0.48, 0.42 and 0.30 V below vcm (ss_cold, tt, ff_hot) and lose a
       third of that each cycle, because cmc is reset to vbn, 37 mV from
       its balance point, and seen through a common-mode gain of 0.084.
     - medium
     - Ratios that follow the bias units at every corner, and the CMFB
       capacitors turned with the top plate on the sensitive node.
     - The ota1 bench prints the branch, sink and tail currents and the
       output common-mode error at every corner (``benches/branches.py``,
       ``tests/test_branches.py``), held by the project row ota1_cm_error
       at 10 mV. The tail, sources and sinks are now 10, 6 and 11 bias
       units, and the CMFB capacitors have their top plates on cmc and on
       the refresh nodes (design failures, section 1.13).
   * - R20
     - The drawn integrator has no substrate guard ring between the switch
       banks and clock channel and ota1, and the sinks and sources have no
       end dummies.
     - medium
     - A tap ring to vss around ota1, an nwell ring to vdd and end dummies,
       with LVS still matching.
     - ``signoff run signoff/integrator1.toml``: DRC and LVS of the redrawn
       ota1 and integrator1, their extraction and the step bench's settling
       row on it, and the planted layout fault refused by LVS.
   * - R21
     - The flow re-synthesises the RTL in place of the netlist that the
       whole-circuit runs simulate, reports two unannotated drivers
       without failing, and gates_to_spice.py leaves a port open on
       ``assign PORT = net`` (its test asserts that result).
     - medium
     - The flow places build/rtl/dsm_ctrl.v with no synthesis of its own
       and adds only its clock tree. An unannotated driver and a routed
       netlist that differs from the simulated one by more than its clock
       buffers fail the flow bench. An alias ties its port, and two ports
       on one net are joined by a 0 V source. The tie cell and the dummy
       clock load that were the two unannotated drivers are gone (design
       failures, section 2.20).
     - ``tests/test_gates_to_spice.py`` (the alias either way round, a
       chain of aliases and two ports on one net) and
       ``tests/test_flow.py`` (a report with unannotated drivers, a
       routed netlist with a changed cell) on cases in tests/cases; the
       flow bench on the simulated netlist, 0 unannotated drivers
       (``signoff sim signoff/modulator.toml flow --corner tt``,
       2026-12-25, 02:43 UTC).
   * - R22
     - CI spent 2865 s on the modulator's benches in three waves of about
       955 s. Two waves of 14 runs and the rest come to about 35.6 min,
       and the agreement runs keep dsm_ctrl on transistors.
     - medium
     - The agreement runs start first and the other eleven share five
       cores in three rounds, so each must cost at most 55% of today's
       CPU under the same load. The transfer levels and the offset samples
       run dsm_ctrl from its RTL in d_cosim with kit buffers at its ports,
       at 0.51 times the CPU of the kit cells, and transfer starts its
       levels without counting the machine's ngspice processes.
     - ``make profile-tt`` (datasheet, section 6.4) and ``.ci/run`` on a
       fresh clone of a819c7b: 28 min 48 s on eight cores, ending
       2026-12-25 at 05:41 UTC, with offset samples of 449 to 662 s
       against 875 to 1200 s on the kit cells; ``tests/test_dsm_ctrl_cosim.py``
       for the RTL's ports.
   * - R23
     - dout as +1 or -1 at R = 256 gives words of plus or minus 2^24, so a
       25-bit word wraps a positive overload to the negative end.
     - medium
     - A 26-bit word for the sinc3 decimator.
     - ``tests/test_sinc3.py``: all ones and all zeros give +R^3 and -R^3
       at R = 64, 128 and 256, through the equations and the register
       model; the decimator's Icarus bench holds the RTL and its netlist to
       the model's words on the overload case at every R
       (``tests/cases/sinc3_overload.txt``).
   * - R24
     - With sinks equal to the tail, the branch on the steered side of a
       folded cascode carries nothing when the largest step steers the
       pair fully, so its cascode cuts off at every corner.
     - medium
     - Sinks at 1.1 times the tail (5.5 uA at tt), so a fully steered
       branch keeps 10% of the tail.
     - The ota1 bench prints the lowest branch current over the steady
       step's integrating phase (project row ota1_branch_min, 10% of the
       tail). The sinks now carry 1.09 times the tail, but the row is
       still missed: the tail node's capacitance discharges through the
       steered device while the kick moves the inputs, so the branch
       stays cut off for about 100 to 300 ns even with sinks at 1.2 times
       the tail (design failures, section 1.14; listed in
       signoff/pending).
   * - R25
     - With 0.41 dB a seed, a mean of 8 seeds has a standard deviation of
       0.145 dB, and a 0.3 dB bound between two disjoint sets fails one
       fixed pair in about 14% of draws.
     - low
     - At least 34 seeds, run as one vector through the loop, so that
       0.3 dB is 3 standard deviations.
     - ``tests/test_model.py``: the default set and a disjoint set of 40
       seeds agree within 0.3 dB.
   * - R26
     - The first integrator's noise aims took the tt sampled white noise
       (8.4 uV) for ff_hot, which has 10.8 uV. A figure of merit of 165 dB
       needs 92.5 dB at 28 uW, not 91 dB.
     - low
     - The aims restated: about 7 uV at tt for ota1's sampled white and
       in-band noise together, cut by the excess noise factor and the
       pair's area, not the current.
     - The noise bench prints each device group's share of the white and
       in-band noise at every corner (``benches/noise_devices.py``,
       ``tests/test_noise_devices.py``), and the datasheet gives the
       figure of merit from the CI run (design failures, section 1.12).


2. Findings while building
==========================

The findings made while the design was built and repaired after the first
whole circuit ran are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Long whole-circuit runs glitch: in a 1300-cycle sine at tt int_rst
       pulsed to the supply for 2 ns at cycle 1141 and for a whole cycle at
       cycle 1248, with rst_n high, because ngspice mis-solved the kit
       flip-flops at the default reltol.
     - high
     - The slave latch of the second synchroniser flip-flop jumps to its
       other state in one timepoint with its clock low, a solution that the
       truncation error test accepts because the nodes' charge is below
       chgtol (design failures, section 2.11). The long bench runs at
       reltol=3e-4 with bypass=1 and rshunt=1e12: that setting without
       rshunt failed three times at cycle 1151, and with it gave a clean
       record at 1.10 times the CPU time (2026-12-24, 09:05 UTC).
       chgtol=1e-15 also cured it at 2.3 times. trtol=1, extra timepoints
       at the clock edges and reltol=3e-4 with bypass=1 did not. One clean
       record is little where the event turns on small changes of the
       timepoints. The sign-off decks ran at the default tolerances with
       bypass=1 and rshunt=1e12 (CI green on a fresh clone, 10:29 UTC; a
       1344-cycle record at that setting clean at 1.26 times the CPU time),
       and now run without bypass (design failures, section 2.16). They
       fail on int_rst above 10% of the supply after the release, on dout
       unequal to y and on valid off its cycle.
     - ``make long-tt`` (1344 cycles at -3 dBFS, recorded in the datasheet,
       section 6.1), and the record checks of the dc, transfer and offset
       benches.
   * - B2
     - The ota1 and ota2 benches built their own copy of the integrator
       network (Cs1 and Ci1 units of 15.66 um against 15.7 um in the
       integrator, Cs1 with its plates swapped), so a bench could drift from
       the design and could not follow it onto the layout.
     - low
     - Each integrator's switches and capacitors form a subcircuit in a
       file of its own, instanced by the integrator and by the ota benches.
       The ota1 bench also loads x1 with integrator2's own network.
     - Benches ``ota1`` and ``ota2`` at tt before and after: 80.5 dB,
       92.1 / 82.8 and 87.3 / 82.3 degrees for ota1, and 89.8 / 89.3 and
       88.2 / 84.9 degrees for ota2, as before.
   * - B3
     - ota1's gain with its outputs at vcm +/- 0.4 V was 64.4 dB at ff_hot
       against the 70 dB of the distortion budget, because the bias left
       0.37 V on the sinks and the NMOS cascode went into triode.
     - medium
     - Sinks of W/L 6/10 a finger at the vbn unit density, a vbn diode of
       1.5/2.5, and shorter triode devices in the vbnc (0.42/7) and vbpc
       (0.42/6) generators, at no extra power. Project row
       ``ota1_swing_gain``, at least 70 dB at every corner. At 1.71 V and
       125 C the gain over the swing is 66.6 to 68.3 dB, listed in
       signoff/pending.
     - Bench ``ota1`` at every corner, and ``make crossings``.
   * - B4
     - The kit's dlygate4sd3_1 leaks about 0.93 uA a cell at ss and 125 C,
       which added about 32 uW to the supply at that crossing, beyond the
       budget of a loop-powered transmitter.
     - medium
     - The delay chains use clkdlybuf4s50_1 (0.017 nA a cell at ss, 125 C),
       eight in each gap chain and three for each delayed phase.
     - Deck ``benches/delay_cells.sp`` at ss and ff, 125 C, the clkgen bench
       at every corner, and the power at the crossings (datasheet).
   * - B5
     - At the default reltol the whole-circuit decks set comparator
       decisions within about 2 mV of x2 = 0, where the comparator bench needs
       reltol = 1e-4 to resolve 0.1 mV.
     - low
     - None needed. The dc bench at tt with reltol = 1e-4 gave the same
       bitstream in the decoding window as the default except in its last
       two cycles, and levels of 0.50000 and 0.50048 FS.
     - One dc run at tt with reltol = 1e-4 (datasheet), outside CI.


3. Runs
=======

The runs that cover the findings are recorded in the datasheet, with the
command and corner that printed each figure.
