=============================================
amploopmodulator: design review
=============================================

The architecture was reviewed before design by reading and calculation, and
again later by reading the architecture and the specification. Each failing
case found is listed below with its severity, the fix or the reason for
none, and the test or run that covers it. No limit of the specification was eased by any fix.

1. Findings
===========

The findings of both reviews are given in the following table.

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
     - Bench ``step`` at ss_cold (section 2). The model's factor-of-2 check
       comes with the model, which is not built yet.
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
       the state-corrected level from two start states.
   * - R4
     - A 65536-point record has 3.9 Hz bins and cannot hold the flicker
       noise below about 16 Hz, so the model SNDR would read high.
     - low
     - White noise in the time series, flicker added over exactly 1 to
       500 Hz from the measured density, tones on exact bins.
     - Not built yet: comes with the model (listed as pending).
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
     - The agreement row is to gate the difference of the two
       triangular-window levels, with the model started from the
       transistors' x1 and x2 at cycle 64. The state-corrected gap is printed
       only as a diagnostic.
     - Not built yet: the rule stands in the pending reason of the
       agreement row. ``tests/test_decoder.py`` shows the property on a
       stuck bitstream.

2. Runs
=======

The runs that cover the findings are recorded in the datasheet, with the
command and corner that printed each figure.
