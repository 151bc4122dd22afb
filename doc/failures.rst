=========================================
amploopmodulator: design failures
=========================================

Each design failure met while building the modulator is kept here with its
cause and its fix. Unless a note names a bench of ``signoff/modulator.toml``,
its figures come from block runs on scratch decks made while the block was
designed, which are not kept.

1. Circuits
===========

1.1 Switch on-resistance at mid-rail, cold
------------------------------------------

A transmission gate of standard-Vt devices (nfet W/L 1/0.15, pfet 2/0.15)
measured 297 kohm at 0.9 V at ss, 1.71 V, -40 C, where both devices are
barely on. The fix was low-Vt devices on both sides (nfet_01v8_lvt 1/0.15,
pfet_01v8_lvt 2/0.35), which give 10.3 kohm there and 3.9 kohm at tt.

1.2 First OTA flicker noise
---------------------------

With every device at the bias unit size, ota1's flicker noise was 23 uV over
1 to 500 Hz at its own input, against 8 uV in the noise budget. The NMOS sinks
gave 71% of it and the PMOS sources 19%. The sinks became 10 fingers of W/L
3/15 and the sources 5 fingers of 12/6, each refitted to carry the unit
current at vbn and vbp. The result is 7.35 uV at tt and 7.77 uV at ff_hot.

1.3 First OTA gain at ff_hot
----------------------------

With NMOS cascodes at L = 1 um the DC gain at ff_hot was 64.8 dB. Doubling
their length to 2 um gave 76.7 dB, and the ota1 bench of the sign-off run
gives 78.9 dB.

1.4 Common-mode feedback node with no DC path
---------------------------------------------

cmc is reached only through capacitors and off switches, so a whole-circuit
run started with cmc wherever leakage put it, the outputs near a rail, and
10 to 20 cycles of recovery. A reset switch from cmc to vbn was added in
both integrators, which closes while the integrator states are cleared.

1.5 Bias cascode voltages
-------------------------

The first wide-swing cascode generators (a triode device of W/L 1/4) left
only 0.06 V across the OTA sinks and 0.11 V across the sources. Longer triode
devices (two nfet 0.42/13 in series, one pfet 0.42/9) give 0.26 to 0.27 V
at tt. The kit has no nfet_01v8 bin at W = 0.42 um and L = 32 um, hence the
two devices in series.

1.6 Bias start-up node at ff_hot with high passives
---------------------------------------------------

With the start-up sink's gate on the core gate, the start node sat at 0.45 V
at ff_hot with res and cap high, at the switching point of the start-up
device. Moving that gate to vbn brought the node to 4 mV.

1.7 Clock generator gap and DAC select
--------------------------------------

Six delay cells in each gap chain gave 2.10 ns at ff_hot, too close to the
2 ns limit, so each chain has seven (2.43 ns). A nand2_1 driving the DAC
select nets at ss_cold let dp and dn fall 0.5 ns after p2d and cut the gap;
nand2_2 fixed it.

1.8 Comparator hysteresis
-------------------------

With the NAND latch wired straight to the StrongARM outputs, the comparator
showed 1.5 mV of hysteresis, because the NAND input load follows the held
state. A kit buf_1 on each latch output removed it.

1.9 Flip-flop clock edge
------------------------

The bench clock has 2 ns edges, longer than the 1.5 ns input transition that
the kit's flip-flops are characterised for. The logic now takes its clock
through a clkbuf_2 at the top level.

1.10 First OTA gain over its swing at ff_hot
--------------------------------------------

With its outputs at vcm +/- 0.4 V, ota1's gain was 64.6 dB at ff_hot against
the 70 dB that the distortion budget needs. The sinks sat at 0.37 V there,
so the NMOS cascode of the low output kept only 0.15 V and went into triode.
Shorter triode devices in the vbnc generator alone (0.42/8) balanced the two
at 0.28 and 0.24 V, but the sinks (W/L 3/15 a finger) then neared their own
saturation and the gain over the swing reached only 67.6 dB. Wider sinks at
equal current (W/L 6/10 a finger) with a vbn diode of the same density
(1.5/2.5) gave 76.2, 76.4 and 71.6 dB at tt, ss_cold and ff_hot
(``signoff sim signoff/modulator.toml ota1``). The vbn diode had to follow
the sinks, because the common-mode feedback holds cmc at vbn plus the output
common-mode error, and sinks of another density moved the outputs 80 mV
low. At the crossings of 1.71 V and 125 C the PMOS cascode of the high
output then went into triode (62.2 dB at ss, 63.6 dB at ff), so the vbpc
triode device became 0.42/6 and the vbnc devices 0.42/7. The gain over the
swing is now 74.5, 74.0 and 71.5 dB at tt, ss_cold and ff_hot, and 68.3 and
66.6 dB at those two crossings, where the source and cascode share 0.43 V
(listed in signoff/pending). The wider sinks raise ota1's sampled white
noise, and the in-band noise estimate went from 12.3 to 13.4 uV at tt and
from 14.6 to 15.9 uV at ff_hot.

1.11 Bias start-up with the modulator's loads
---------------------------------------------

The startup bench loaded the bias with 24 source units and judged only its
currents, and read 0.71, 2.60 and 1.04 us at tt, ss_cold and ff_hot. Held
in reset with its clock stopped, the modulator ties the summing nodes of
both integrators to vcmi, which then carries Cs1, Ci1, Cs2 and Ci2 (about
30 pF), and ties cmc of both CMFBs to vbn, which then carries the gates of
the OTA sinks (about 11 pF). With the modulator in the bench and every bias
net judged against its .dc value at the instantaneous supply, the 10 us
ramp read 86.5, 76.5 and 72.0 us at tt, ss_cold and ff_hot against the
20 us of the specification (``signoff sim signoff/modulator.toml startup
--corner C``, 2026-12-24, 22:28 UTC). vcmi was the slowest output at
every corner, because 0.25 uA from MP7 into 760 kohm of poly and its loads
gave it a time constant near 28 us. At ss_cold the other nets also took 12
to 17 us, because vbn charged the sink gates from one 0.35 uA unit and the
start-up device held the core until vbn was up.

Fix: vcmi is driven by an lvt source follower at 1 uA, whose gate is the
old reference lifted by a matched lvt diode at 0.25 uA, and vbn by four
units drawn in fingers of the unit width. A first attempt with the four
units drawn as single wide devices moved vbn from 0.628 to 0.591 V at tt
and was dropped. The bench now reads 7.08, 9.75 and 4.22 us at tt, ss_cold
and ff_hot, and at most 9.57 us at the crossings. vcmi moved by less than
2.5 mV and the other nets kept their levels to four digits. The total power
at tt rose from 26.4 to 31.0 uW, and vcmi's own in-band noise fell from
119.5 to 112.5 uV at tt.

1.12 First OTA noise from its sinks
-----------------------------------

The noise estimate read 13.3 uV at tt and 15.8 uV at ff_hot, with ota1's
sampled white noise at 8.4 and 10.8 uV against the 4 and 5 uV of the
budget. A copy of the noise deck with a per-device summary, run on the extraction of
commit eba0509 (2026-12-25, 07:30 UTC) put 76% of the white output noise
and 74% of the in-band noise in the two NMOS sinks, 12% and 11% in the PMOS
sources and only 12% and 15% in the input pair. The sinks carried twice the
pair's current at a gm/Id of 18, and the kit's nfet model gives a channel
noise of 2 to 3 times 4kT gm in moderate inversion (an isolated 6/10 device
at 0.5 uA read 1.96, a 1.5/2.5 device 3.1, against 0.7 for the lvt pfet of
the pair). Deeper inversion alone did not pay: at gm/Id 9 the same device's
noise current fell only 23%, because the factor rose to 2.3. The sampled
white term hardly depends on ota1's current, so more current would not
have helped either.

Fix: each sink is degenerated by poly (12 kohm, gm R of 1.2), which
replaces part of its noise current by the resistor's and divides its
flicker by about 5, and every sink on vbn gets the same unit resistor so
that the sinks still follow the bias (section 1.13). The input pair grew
from 40/2 to 120/2 a side (gm/Id 17), so the rest of the OTA adds less
beside it. 30 and 20 kohm were tried first. They read 9.15 uV at tt with
20 kohm, but the drop of 0.15 to 0.22 V at 125 C left either the sinks or
the low output's cascode out of saturation, and ota1's gain over its swing
fell to 64.9 dB at ff_hot. With 12 kohm it reads 70.97, 73.85 and 71.80 dB
at ff_hot, tt and ss_cold. The noise bench now reads 9.27, 8.01 and
11.05 uV at tt, ss_cold and ff_hot, with the sampled white term at 5.90,
4.76 and 7.42 uV and the in-band term at 4.52, 4.51 and 4.58 uV
(``signoff sim signoff/modulator.toml noise``, 2026-12-25, 09:01 to
09:12 UTC, and the same figures in the CI run of commit 119df17, 16:54 to
17:27 UTC). In band, the sources (three stacked 2/2
units) and the sinks now hold 39% and 34% of the noise at tt, and are the
next terms to cut (datasheet, section 3.1).

1.13 Branch currents that did not follow the bias
-------------------------------------------------

ota1's sources (W/L 12/6 a finger) and sinks (6/10) were not made of the
bias units (2/2 and 1.5/2.5). The sink-to-tail ratio was 0.947, 0.997 and
1.057 at ss_cold, tt and ff_hot, the output common mode sat 37, 31 and
19 mV below vcm, and at every corner the branch on the steered side was
cut off in the largest step, because the sinks carried no more than the
tail (``signoff sim signoff/modulator.toml ota1`` on commit eba0509 with
the bench rows added, 2026-12-25, about 08:00 UTC). Fix: the tail is 10 vbp units, each source 6 units (three 2/2
devices in series, 18 in parallel, which keeps 216 um2 of gate for
flicker), each sink 11 vbn units, and the vbn unit became 6/10 over a
132 kohm resistor, used alike in the bias diode, in ota2's sinks and in
the vbpc branch. The ratio is now 1.093 at tt and the common-mode error
0.35 mV (the CI run of commit 119df17, 2026-12-25, 16:54 to 17:27 UTC).

1.14 Steered branch in the largest step
---------------------------------------

With the sinks at 1.09 times the tail, the ota1 bench's new row
(ota1_branch_min, the lowest branch current over the integrating phase of
the steady step, at least 10% of the tail) read 0 at tt and ss_cold and
3.7% at ff_hot with 20 kohm sink resistors (2026-12-25, about 09:00 UTC),
and 0, 0 and 1.835% with 12 kohm in the CI run of commit 119df17. The kick of the step drives one summing node to about
0.06 V and the other to 0.99 V within 10 ns. The tail node follows the low
gate and its capacitance (about 1.2 pF, mostly the pair's own) discharges
through the steered device, 60 uA at the peak and above the sink current
for some 300 ns. The folding node then rises to the tail's voltage and the
steered device runs in triode until the integrator has slewed. Three
attempts on the step deck at tt, each changing only the extracted netlist
(2026-12-25, about 08:55 UTC), all read 0 with the branch under 10% of the
tail for 312 ns (as built), 213 ns (sinks at 1.2 times the tail) and
118 ns (sinks at 1.2 times the tail and the input pair back at 40/2).
Sinks that covered the 60 uA peak would draw more than the whole power
budget, so the row stays open in signoff/pending with its best figure. The
cut-off ends within the first sixth of the phase, and its effect on the
sample is what the step bench's settling row measures at the end of the
phase.

1.15 Poly resistors extracted as generic poly
---------------------------------------------

LVS of ota1 found RN1 and RN2 as res_generic_po. ota1.gds lacked the RPM
implant (86/20): Magic 8.3.629 drops RPM from a resistor cell written a
second time in one session, and integrator1.gds had been written first.
ota1's GDS is now written by a second Magic run from the saved cells.

1.16 Refresh capacitor plate off its line
-----------------------------------------

Turning CSN and CSP to put their top plates on cmc needed 1.2 um between
their bottom plates, now outn and outp (capm.2b_a), which moved every CMFB
capacitor 0.6 um outward. The bottom-plate stub of CRN and CRP then missed
its plate, so rn and rp split from the capacitors in LVS, with capm.2b_a,
capm.11, met3.2 and met3.3d errors. The refresh capacitors' lines moved to
16.9 um (bottom plate) and 21.2 um (top plate), clear of the switch risers.

2. Benches and tools
====================

2.1 DC paths in the OTA benches
-------------------------------

1 Tohm resistors that were to set the summing nodes and cmc in the ac
benches were overridden by the leakage of the off switches at 125 C. The
outputs railed and the gain read 44 dB. The benches now drive those nodes
from sensing sources through 100 Mohm (ac benches) or a 1 TH inductor (noise
bench), which set the DC level and act far below the loop bandwidth.

2.2 Loop bandwidth in the noise bench
-------------------------------------

Taken from the reference input, the closed-loop bandwidth read 16 kHz, which
is the 100 ohm and 100 nF reference filter. Taken as a ratio of ota1's
output to input with a probe current, it read the feed-forward through Ci1.
The time constant is now taken from the pole of the output noise itself,
which is the loop that shapes the sampled white noise.

2.3 Gate netlist names
----------------------

Yosys names a tie net ``_0_``. Stripped of its underscores it became SPICE
node 0, and the synchroniser's input was grounded. The generator now prefixes
names that do not start with a letter.

2.4 Kit flip-flops in whole-circuit transients
----------------------------------------------

In the whole-circuit transient the reset synchroniser and the output
register took a wrong state every 15 to 20 cycles, which reset both
integrators in the middle of a conversion (decoded level 19% FS low at tt).
The same cells ran clean on their own. ngspice stepped across each clock edge
in two or three steps of 0.4 to 0.6 ns, and in such a step a master latch and
its slave were solved as if both were open. The clock source now carries a
corner every 0.2 ns along each 2 ns edge, which forces timepoints while the
flip-flops switch and costs about 7% in run time. Tighter trtol or chgtol
also cured it at 1.7 to 2.3 times the run time, and damped trapezoidal steps
(xmu) made it worse. Every whole-circuit record is now checked: int_rst must
stay low after the release, and dout must equal the comparator's decision in
every cycle, or the run fails.

2.5 Whole-circuit run time
--------------------------

The first 192-cycle transient at tt took 7 min 17 s on one thread, with
other simulations running beside it, against a budget of 6 minutes. KLU cut
each step by a third and a 100 ns ceiling between edges removed half of the
flat-region steps, and the clock edge corners of 2.4 added a little back. The
final deck took 4 min 28 s alone on one thread on the first schematic.

With integrator1 drawn, its flat extraction keeps every finger (208 devices
against the schematic's 98), and one run took 8 min 50 s with three to five
other simulations beside it. The whole-circuit benches now simulate
integrator1 from that extraction with its parallel fingers merged
(``tools/merge_fingers.py``, run by ``make merged``: 54 MOS and 8 MIM
devices, dummies with every terminal on one net dropped, wiring capacitance
summed for each pair of nets), under signoff's ``extracted`` key, which holds
it to the schematic by LVS. With about seven simulations running, the dc bench
took 502 s of CPU on the merged netlist against 574 s on the flat one. Alone
on one thread it takes 4 min 13 s (252 s of CPU; ``signoff sim
signoff/modulator.toml dc --corner tt``, 2026-12-23, 18:39 to 18:43 UTC),
within the 6 minutes of the CPU budget. A higher ceiling saves little: 200 ns
and 500 ns in place of 100 ns cut the CPU time by 2% and 6% and moved the
decoded level by 0.05% FS (scratch copies of the dc deck, 20:20 to 20:40
UTC, six simulations at once), because four fifths of the 309 timepoints of
a cycle lie within 20 ns of the two clock edges. The ceiling stays at 100 ns.

2.6 Whole-circuit record checks
-------------------------------

The first dout check also compared the cycles held by rst_n, where dout is
low by design, and failed every run. The check now starts at cycle 8.

2.7 Reset release in the step bench
-----------------------------------

The first step bench released the integrator reset in the middle of phase 2.
At ff_hot x1 then moved by 0.057 V before the first integrating phase and
the step read -0.490 FS. The bench now releases the reset on the rising
clock edge, as dsm_ctrl does, and the step reads -0.4257 FS there.

2.8 Transfer decks and the project root
---------------------------------------

The transfer command writes its three decks itself, and the first sign-off
run failed at once: ngspice could not read the environment variable ROOT
that the included bench files use. The command now runs ngspice with ROOT
set to the project's folder.

2.9 Comparator bench tolerance
------------------------------

At the default reltol of 1e-3 the comparator bench's decisions within about
1 mV were set by the Newton tolerance on the latch nodes, and at the default
trtol the clkgen bench stepped across cell edges and read edge times up to
0.5 ns off at ss_cold. The comparator bench sets reltol = 1e-5 and the clkgen
bench trtol = 1. The whole-circuit decks keep the default reltol and trtol
(section 2.11 gives their solver options).

2.10 False operating point in the noise bench
---------------------------------------------

After the sink change of 1.10 the noise bench read 2398 uV at tt. Its
sensing sources set the summing nodes from vcmi and cmc from vbn, and .op
settled on a solution with vcmi at -0.74 V (and at ff_hot with vbn at
-0.64 V), where the OTA had no gain. A nodeset at 0.55 V on vcmi and 0.6 V
on vbn now starts the solution near the bias values.

2.11 Solver error in long whole-circuit records
-----------------------------------------------

Records of 1344 cycles with a sine at tt (``benches/long.sp``, scratch copies
with one option changed each) were decoded against the ideal loop on the same
tone. At the default tolerances the in-band residual was 0.0019 FS rms at
-9 dBFS and 0.0022 FS rms at -3 dBFS, against 0.00042 for the ideal loop, and
at -3 dBFS int_rst pulsed to the supply near cycles 1141 and 1248 with no
reset asserted. method=gear took 1.6 times as long and left the residual at
0.0016. trtol=1 brought it to 0.00036 at 2.5 times the run time, but at
-3 dBFS int_rst pulsed to 92% of the supply at cycle 1284, so trtol=1 cures
the residual and not the flip-flops.

On the merged extraction of integrator1 the -3 dBFS record was run again
(started between 18:45 and 19:12 UTC on 2026-12-23, five to seven
simulations at once). At the default tolerances it stayed clean: int_rst
peaked at 3.7% of the supply, as in every clean record, dout equalled y in
every cycle, and the residual was 0.0016.
Extra timepoints at the logic's own clock edges, as corners of the bench
clock every 0.1, 0.05 and 0.025 ns between 0.9 and 1.7 ns of each edge, gave
a clean record at 0.1 ns (residual 0.0014) but whole-cycle int_rst pulses at cycles 1165 and
1120 at 0.05 and 0.025 ns, with residuals of 0.0065 and 0.0049. reltol=3e-4
stayed clean with a residual of 0.00089 at 1.56 times the CPU time.
chgtol=1e-16 was stopped after 1 h 50 min of CPU, 2.8 times the default
record's, because it could no longer be the cheaper cure; method=gear was
stopped after 23 minutes. Whether a record stays clean turns on small
changes of the circuit or of the timepoints (the schematic failed at the
defaults and the merged extraction did not; corners every 0.1 ns passed and
every 0.05 ns failed), and every event seen fell after about 1100 cycles. One clean record therefore shows
little, and reltol=3e-4 has only one. reltol=1e-4, which kept the record
clean on the schematic at 3.4 times the run time (2026-12-23, before the
layout), was then made the setting of the long bench, which only this bench
can afford. The sign-off decks then kept the defaults, because 1.6 to 3.4 times the 4 min
13 s of a whole-circuit run exceeds the 6 minutes of the CPU budget; every
whole-circuit record fails on int_rst above 10% of the supply after the
release or on dout unequal to y, so a mis-solve fails the run and can't pass
as a figure. The logs of the runs of this paragraph were lost in a restart of
the machine; the figures were read from their post logs before it.

The first record of ``make long-tt`` that finished, at reltol=3e-4 with
bypass=1 on the merged extraction (2026-12-24, 06:44 to 07:50 UTC, alone
on one core, 3957 s of CPU), failed its check: int_rst rose to 97.4% of
the supply for 2.7 ns at the start of cycle 1151, with rst_n
high and the synchroniser's first input tied high, so the second flip-flop's
output dropped for an instant while its input and output were both high.
dout equalled y in every cycle and the residual was 0.00073 FS rms. The
same record without bypass had been clean, so bypass=1, which skips a
device's evaluation while its terminals move within the tolerances, may
help the latch to flip, or the event has only moved again; the cause is
not settled by this record; the next paragraphs give the cause and the
fix.

The same setting rerun with the second synchroniser flip-flop's inner nodes
saved (08:00 UTC) and with every inner node of both flip-flops saved (08:01
UTC) repeated the event at the same timepoint, so the runs are
deterministic, and showed what happens. With the clock low, the slave latch
of the second flip-flop (xn_4_, a kit dfrtp_1) holds a high on its storage
node a_1108_47#, through its feedback pair to the supply, while both of its
pass devices are off. In the first accepted timepoint after the breakpoint
at the start of cycle 1151 (a step of 0.20 ns, with the bench clock just
starting to rise and clk_logic still at 0 V), that node fell from 1.80 to
0.12 V and the latch's other node rose from 0 to 1.40 V: the solution had
moved to the latch's other stable state in one step, with no device in the
cell driving it. The latch held the wrong state until clk_logic rose 0.9 ns
later and the slave's pass gate restored it from the master, which never
moved; Q fell to 0.03 V and int_rst rose meanwhile. The first flip-flop, in
the same state, did not move. The charge on these nodes is a few fC, below
ngspice's charge tolerance (chgtol, 1e-14 C by default), which is the likely
reason why the truncation error test accepts such a jump, and why the event
comes and goes with small changes of the timepoints. Records with a lower
chgtol and with a shunt conductance on every node (rshunt) were started at
09:05 UTC to test that reading (section 2.24). At the setting
that had failed three times at cycle 1151, rshunt=1e12 (1 pS from every
node to ground, which ties the cell's floating stack nodes, seen at 0.73
and 1.39 V, to a definite conductance) gave a clean record at 1.10 times
the CPU time; chgtol=1e-15 gave a clean record at the sign-off setting at
2.3 times. Fix: the long bench runs at reltol=3e-4 with bypass=1 and
rshunt=1e12, and the whole-circuit sign-off decks (dc, transfer, offset) at
the default tolerances with bypass=1 and rshunt=1e12, with their record
checks kept. The CI run on a fresh clone of 10:29 UTC with them was green
(README, section 4), and a 1344-cycle record at the decks' own setting with
rshunt was clean at 1.26 times the CPU time (10:28 UTC). The cure rests on
the reproducer's clean record and on this reading of the event; the record
checks of every whole-circuit bench still fail any run in which it returns.

2.12 Comparator offset search range
-----------------------------------

The comparator bench searched for its offset between -20 and +20 mV. Under
mismatch one of 30 samples lay at -21.4 mV, the search ended at its limit,
the delay measurement that overdrives the input by 1 mV past the offset found
no decision, and the run gave no figure. The search now spans +/-100 mV.

2.13 Whole-circuit runs past signoff's time-out in CI
-----------------------------------------------------

The CI run on a fresh clone of 2026-12-23, 23:16 UTC, took 63 minutes and
ended SIGNOFF FAIL for the modulator: dc at all three corners, transfer and
five of the eight offset samples did not finish within signoff's 30 minutes
a run. Ten whole-circuit ngspice processes ran at once, with ``make
long-tt`` beside them. The machine had been restarted at about 20:04 UTC,
and after the restart one whole-circuit run was far slower even alone: the
dc bench at tt, alone on one thread (``signoff sim signoff/modulator.toml dc
--corner tt``, started 2026-12-24 at 00:25 UTC), had not finished after
18 min 48 s of CPU and was stopped, where the same deck took 4 min 13 s
before the restart (section 2.5), and six dc runs at once took 19 to 20
minutes each. So the time-outs come mostly from a slower machine, not from
the runs slowing each other down; the cause of the slower machine was not
found. After a further restart the same dc run alone took 11 min 21 s
(681 s of CPU; started 2026-12-24 at 01:53 UTC), so this machine's speed
moves by a factor of two to four from one day to the next, and a time-out
of 30 minutes a run, with eight runs at once, fails CI on a slow day with no
fault in the design. Fix: the whole-circuit decks run with bypass=1, which
takes a quarter off each run (section 2.15), and the dc, transfer and offset
benches have 90 minutes a run (``minutes = 90``), which keeps a slow machine
from failing CI by its clock alone. CI's time is still recorded and
listed in signoff/pending while it exceeds 30 minutes.

2.14 Mismatch on the merged netlist
-----------------------------------

In the same CI run ota1's input-referred offset spread over 30 samples read
4.11 mV on the merged extraction of integrator1, against 1.69 mV on the flat
extraction (sign-off run of 14:10 UTC). The merged netlist gave each group
of fingers one instance with m (m=10 for the sinks), and the kit's models
scale each device's mismatch by its parameter mult (mf for a MIM unit), not
by m, so ten fingers shared one draw sized for a single finger.
``tools/merge_fingers.py`` now writes mult = m (mf = m for the MIM units)
beside m. The ota1_offset bench at tt then read 1.47 mV over the same 30
samples (``signoff sim signoff/modulator.toml ota1_offset --corner tt``,
2026-12-24, 00:23 UTC). The offset bench of the whole modulator has not been
rerun since.

2.15 Cost of a whole-circuit run
--------------------------------

A whole-circuit run spends three quarters of its time evaluating the
devices. 24 cycles of the dc deck at tt (2026-12-24, 02:02 UTC, scratch
runs with ``rusage all``) took 7282 accepted and 1505 rejected timepoints
and 42872 iterations, about six iterations a timepoint, of which the matrix
load took 62 s of the 83 s. A ceiling of 400 ns in place of 100 ns took
off 6%, abstol=1e-10 nothing, and bypass=1, which skips a device's
evaluation while its terminal voltages stay within the tolerances, 27%
(62 s) with the same iterations and timepoints. The whole dc run at tt with
bypass=1 (``signoff sim signoff/modulator.toml dc --corner tt`` on a scratch
clone, started 02:12 UTC with three other runs beside it) decoded 0.50048
against 0.50000 at the defaults (0.048% FS apart: the bitstreams part at
the fourth cycle, where x1 differs by under 1 uV at the release and the
comparator's first decisions turn on it) at 26.33 against 26.32 uW, and its
record checks passed. The whole-circuit decks now run with bypass=1.


2.16 Device bypass and the settling count
-----------------------------------------

The first whole-circuit run with the settling count (dc at tt,
``signoff sim signoff/modulator.toml dc --corner tt``, 2026-12-24, 12:11 UTC)
failed its record check: valid rose in cycle 76, where dsm_ctrl raises it in
cycle 70. The same gate netlist alone in ngspice, and both the RTL and the
gate netlist in Icarus, raised it in cycle 70. A rerun to 80 cycles with the
count's flip-flops saved showed count bits 0 to 2 falling from 1.8 V to
0 V in one accepted 0.66 ns timepoint, ahead of the clock edge of cycles
10 and 13, so the count went from 3 to 1 twice. Runs to 25 cycles with
bypass=1 at reltol=3e-4 and with chgtol=1e-16 did the same (at cycle 10
the count read 5 with chgtol), and without bypass the dc run was right.

Without bypass the transfer bench at tt (``make plots``, 2026-12-24,
14:20 UTC) failed the same way at zero input: valid rose in cycle 74. Runs
of that level to 77 cycles lost the same counts at cycle 10 at the default
setting, with method=gear, at reltol=3e-4, with chgtol=1e-15 and without
KLU; trtol=1 counted right at 2.3 times the CPU time. The timepoints showed
the cause. In the failing cycle the first step after the clock's period
began was 0.42 ns long and passed over the corner at 0.4 ns of the clock's
pwl source, which, repeated with r=0, had set that corner as a breakpoint in
the other cycles. The flip-flops' slave latches flipped inside that step.
Fix: the bench clock is made of ten pulse sources of a tenth of the supply
in series, each with 0.2 ns edges, which give the same 2 ns edge with a
breakpoint at every 0.2 ns in every period. That level then counted right
at the cost of the old clock (344 s against 355 s for 77 cycles), and the
whole-circuit decks leave bypass off as well. Records made before this fix
with the pwl clock (the -3 dBFS sine record started at 12:03 UTC) keep the
fault.

2.17 Slope of the second integrator in the step bench
-----------------------------------------------------

The step bench read each slope between 30% and 70% of the change from the
start to the end of phase 2, on the first crossing in either direction.
Under the planted ota2 tail fault at ss_cold (``signoff sim
signoff/modulator.toml model --corner ss_cold`` on a patched copy,
2026-12-24, about 22:30 UTC), x2 jumps 0.23 V the wrong way through Ci2 and
then falls at 0.089 V/us, ending the phase 0.06 V above its start. Both
levels lay on the jump, and the bench read 96.35 V/us. The model took the
slow ota2 as a linear settling error, which acts as a gain ahead of the
1-bit comparator that the loop absorbs, and read 91.33 dB, so the fault was
missed at that corner.

Fix: ``benches/step_post.py`` reads each slope from the point farthest
against the step to the value at the end of the phase, on the first
crossings in the step's own direction, and prints no figure when there are
none. The model refuses a slew rate above twice the OTA's tail current
(``benches/ota_tail.sp``) over the capacitance on each output. The fault
now reads 68.06, 62.40 and 79.38 dB at tt, ss_cold and ff_hot. The new
reading also raised the unfaulted slew rates (at tt 1.66 to 2.00 V/us for
ota1 and 0.76 to 1.26 V/us for ota2), because the old levels lay where the
edge bends into its linear tail.

2.18 White noise in the noise bins of the model's spectrum
----------------------------------------------------------

The noise sum left out the three bins that DC spreads over and the seven
bins of the tone, which hold white noise as well. White noise of known
power read 0.11 dB low without a tone and 0.36 dB low with one (2000
records of 65536 points), and at tt the SNDR over 40 seeds read 0.16 dB
high (89.92 against 89.76 dB). Fix: each of those gaps takes the mean of
the nearest noise bins, twice as many as the gap is wide, and the same
records read within 0.01 dB of the power that went in
(``tests/test_spectrum.py`` holds the case).

2.19 SNDR from one noise seed
-----------------------------

The model's SNDR at tt, 90.21 dB, came from one noise seed, and one seed's
figure spreads by about 0.4 dB, so the stretch row was met by chance.
``model.sndr_db`` is now the power mean of the noise and distortion over 40
fixed seeds, run side by side as one array through the loop. It reads
89.83 dB at tt with a spread of 0.39 dB a seed, and a disjoint set of 40
seeds agrees within 0.02 dB. The stretch row is printed as missed.

2.20 Unannotated drivers in the routed logic
--------------------------------------------

OpenSTA found two drivers without parasitics at both corners of the flow:
a dummy clock load that clock-tree synthesis added and the unused LO output
of the conb_1 tie cell. The flow bench did not read the count, and the flow
placed a netlist that it had synthesised again, not the one that the
whole-circuit runs simulate. Fix: the flow places ``build/rtl/dsm_ctrl.v``
and builds its clock tree without dummy loads, the synchroniser's first
stage loads rst_n in place of a constant 1, so no tie cell is needed, and
the flow bench fails on an unannotated driver or on a routed netlist that
differs from the simulated one by more than its clock buffers.

2.21 Step bench in the first cycle after reset
----------------------------------------------

The settling law gave 0.081 mV for the largest step at ss_cold against the
step bench's 0.202 mV. With phase 2 held 6 us longer the summing node
settled to 0.139 mV, an in-circuit gain of 68.8 dB against the ota1 bench's
75.1 dB, and a further 0.042 mV decayed with a time constant of 0.42 us.
The step fell in the first cycle after reset, with ota1's outputs 0.48 V
below vcm. The reset leaves cmc at vbn, 37 mV above the level at which
ota1's sinks balance its sources (design review, R19), and the common-mode
feedback moves cmc by only 0.084 of the output common mode. The low output's
NMOS cascode kept 76 mV against a saturation voltage of 54 mV, and the
common mode recovered during the phase with a time constant of 0.27 us. In
copies of the bench an ideal common-mode feedback gave 0.082 mV, ideal bias
voltages 0.208 mV and ideal switches 0.130 mV. Fix: the bench takes the same
step again in cycle 8, after six cycles at u = +1 FS, and the law is held to
that step (0.166 mV against 0.140 mV at ss_cold). The first step and its
sign-off row are unchanged.

2.22 Capacitances of the first integrator in the model
------------------------------------------------------

The capacitor reading counted the MIM devices only, and left out the
0.38 pF of extracted wiring between Ci1's plates (0.10 pF beside Cs1), so
Ci1 read 4.7% low. Cp1, taken as Ci1/beta - Ci1 - Cs1 from the ratio of
ota1's loop and open-loop unity-gain frequencies, read 0.60, 0.48 and
0.77 pF at tt, ss_cold and ff_hot against 0.37, 0.34 and 0.42 pF from a
reading of the summing node. In the open-loop run the injection source sits
between ota1's gates and the summing node, so the gates' 0.21 to 0.29 pF a
side fall outside the node that Ci1 drives, and the open-loop unity-gain
frequency reads high. A one-stage estimate accounts for most of the gap, not
all of it. Fix: each capacitor carries the wiring across its plates, and
Cp1 is the node reading less Ci1 and Cs1, as Cp2 is. The model's first
wrong-way move of x1 came to 2.72, 2.83 and 2.60 times the step against
the step bench's 2.72, 2.77 and 2.64, and ota1's slew at ff_hot to 0.3%
above its bound, from 5%.

2.23 False operating points in the block runs
---------------------------------------------

The first run of the load deck at ff_hot settled on a false operating point
(vbn -0.65 V, vcmi 0.18 V), and Cp2 read -0.09 pF, which the model refused
by its range. A block run whose operating point had failed and fallen back
to a transient one also passed, because ngspice exits 0 with only a note.
Fix: the load and noise decks start the states at vcm by nodesets and are
refused when either state's common mode ends more than 100 mV from vcm, and
a block run whose log shows the fallback fails (``tests/test_blocks.py``
on an ngspice-45 log in tests/cases).

2.24 Long-record trials and run times
-------------------------------------

The long record (1344 cycles, -3 dBFS, tt) was started sixteen times on
2026-12-23 and 2026-12-24 while its solver settings were chosen. Five runs
were cut off by restarts of the machine, one at reltol=1e-4 did not finish
within the bench's 240 minutes, and one with chgtol=1e-15 was stopped after
2 h 20 min of CPU. At reltol=3e-4 with bypass=1 the record failed its check
at cycle 1151 (int_rst at 97.4% of the supply for 2.7 ns), and two reruns
with more nodes saved failed at the same timepoint (section 2.11). At that
setting rshunt=1e12 removed the event at 1.10 times the CPU time (4357 s,
residual 0.00141 FS rms), reltol=1e-4 was clean in 5767 s (0.00047 FS rms),
and reltol=3e-4 without bypass was clean in 4417 s (0.00089 FS rms).
Scratch records at the default tolerances, with the clock's corners every
0.1 ns, and at -9 dBFS were clean; with corners every 0.05 or 0.025 ns, and
with trtol=1 on the flat extraction, they failed after cycle 1100. Whether a
record stays clean turns on small changes of the timepoints, so one clean
record shows little.

One whole-circuit run of 192 cycles at tt took 4 min 13 s alone on
2026-12-23 at 18:39 UTC, 11 min 21 s alone on 2026-12-24 at 01:53 UTC, and
13 min 33 s beside two long records at 04:24 UTC, and the processor
statistics showed no time taken by other guests. CI on fresh clones took
63 min on 2026-12-23 at 23:16 UTC, ending SIGNOFF FAIL on signoff's
time-out (section 2.13), then 40 min 37 s, 18 min 59 s, 49 min 3 s on two
cores, 29 min 12 s on four cores and 26 min 11 s on five cores on
2026-12-24, and 46 min 22 s on eight cores ending 2026-12-25 at 00:01 UTC.
After ota1 was resized, the run of commit ac4c80f took 28 min 29 s beside
the transistor sine record and ended SIGNOFF FAIL on the branch row alone,
which signoff/pending had listed under a key that signoff does not read;
the run of commit 47b5765, with the key mended, took 35 min 55 s beside the
same record with the same figures and SIGNOFF OPEN, every bench about 30%
slower (the agreement at ss_cold 1658 s against 1254 s). The run of
5fbca00, the first with the decimator, took 36 min 48 s on eight cores.
Commits 07f412c, 1627601, ac4c80f, 47b5765, ac85281 and 5fbca00 were made
in a session that a restart of the machine cut off; they were not kept,
and their work landed as commits 225e22b to 2de5980, so runs named by them
here stand as records of what was run then. The run of 119df17, with the
same design and figures, took 33 min 17 s on seven cores while the
transistor sine record ran on the eighth, 148 s of it integrator1's
configuration before the modulator's started. With the two run side by
side, the run of 4f4672b took 30 min 25 s on the same seven cores beside
the same record, still 25 s over the aim (datasheet, section 6.4). The
run of 641177d took 41 min 8 s on five cores beside three scratch sine
records (section 2.33), and the run of 7f713db 32 min 26 s on seven cores
beside one, both with the same figures.

2.25 A conditional include and the kit's parameters
---------------------------------------------------

The whole-circuit drive file first chose dsm_ctrl's kit cells or its RTL
with ngspice's .if around two .include lines. Every deck with it stopped at
parsing with undefined parameters of the kit's capacitor and resistor
models (crdlm2, rrdl and others), although a small deck with the same .if
ran. Fix: each deck includes the dsm_ctrl it runs, and the transfer command
swaps that include line for the RTL's.

2.26 trtol under XSPICE devices
-------------------------------

With dsm_ctrl running from its RTL in d_cosim, a 41-cycle whole-circuit run
took 1.29 times the run with the kit cells, with 30207 accepted and 12000
rejected timepoints against 12510 and 2699. ngspice lowers trtol from 7 to
1 for the whole circuit wherever an XSPICE device is present ("Reducing
trtol to 1 for xspice 'A' devices"). Fix: the RTL's netlist sets
xtrtol=7, the trtol of the decks with the kit cells, and the same run took
0.51 times the kit-cell run with 12480 and 2307 timepoints (datasheet,
section 6.4).

The transistor sine record (``make sine-tt``, 4166 cycles) was started three
times and never finished: on 2026-12-24 at 12:03 UTC, stopped because
bypass=1 and the pwl clock mis-solved the settling count (section 2.16); at
12:58 UTC, stopped to free its core; and at 22:10 UTC, on the design before
the vcmi follower, stopped on 2026-12-25 at 01:14 UTC after 2 h 52 min of
CPU because it could not finish in the time that was left.

2.27 Time reversals of the RTL co-simulation in the sine record
---------------------------------------------------------------

The transistor sine record (``make sine-tt``, 4166 cycles at reltol=3e-4,
dsm_ctrl from its RTL in d_cosim, commit eba0509, the design before ota1
was resized) ran to its end from 07:18 to 10:55 UTC on 2026-12-25, but
signoff refused it: ngspice logged 2047 errors "time reversal in Icarus
Shim VPI", with the warning that XSPICE time was behind the co-simulator's.
Each came about 1.8 ns after a falling clock edge, where dsm_ctrl registers
dout, in about every second cycle: ngspice rejected a timepoint after
d_cosim had already advanced Icarus, and stepped back about 5 ps, which
Icarus can't follow. The transfer and offset runs on the same RTL, at
reltol=1e-3, logged none in the CI runs. That record is not used. Fix:
the record runs at the transfer runs' reltol=1e-3. Its first three starts
at that setting (2026-12-25, from 12:54, 15:51 and 16:26 UTC) were cut off
by restarts of the machine; the fourth, on a fresh clone of commit 2de5980,
ran from 16:54 to 18:47 UTC (1 h 53 min of CPU) with no time reversal, and
signoff accepted it. Its figures stand in the datasheet, section 6.5, and
the distortion that it showed in section 2.33.

2.28 Isolation cells in the decimator's netlist
-----------------------------------------------

Yosys's abc mapped plain logic of the decimator to the kit's lpflow
isolation cells (three lpflow_inputiso1p_1 and eight lpflow_isobufsrc_1),
which serve separate power domains and which the flow's platform lists as
not to be used. Fix: the decimator's synthesis script keeps abc and
dfflibmap off the lpflow cells, and abc off the probe cells.

2.29 Unknown digits in the decimator's cases
--------------------------------------------

Icarus's ``$sscanf`` with ``%d`` accepts x and z digits, so a garbled case
line could have driven unknown inputs without failing. Fix: the testbench
writes each line back as it read it and stops on any line that does not
read back exactly.

2.30 The decimator's netlist through the flow
---------------------------------------------

Placing the synthesised decimator unchanged, as dsm_ctrl's flow does, left
7 slew and 6 capacitance violations on high-fanout nets, and with a minimum
input delay of 0 ratio missed hold by 1.18 ns at the slow corner, against a
clock tree of about 1.2 ns. No transistor run simulates this netlist, so
its flow repairs slew, capacitance and hold (20 buffers and 4 hold
buffers), and a Yosys proof holds the routed netlist equal to the
synthesised one. The proof first failed on the real RTL, whose registers
reset asynchronously, which Yosys's SAT can't model; both netlists are now
turned alike into registers with the reset as logic before the proof (1041
points proven). The input delay of dout and valid from dsm_ctrl's falling
edge, 953 ns, and an output delay of 1000 ns left the path from valid to
word_valid -0.74 ns at slow; outputs now get 500 ns. Power from OpenSTA's
propagated activity read 50.7 uW at tt, 46 uW of it in the adder carry
chains; with the activity of the routed netlist in Icarus (a -3 dBFS sine
at R = 64) it reads 5.1 uW, and the bench fails where a pin has no activity.

2.31 Bench and configuration slips with the resized ota1
--------------------------------------------------------

Three slips were met while the new rows were added, each caught by a run
that failed rather than passed. The noise shares read cells.spice in the
bench's own folder, which the loop model's block runs don't have; they now
read the netlist that $SIGNOFF_NETLIST names. signoff judged the common-mode
error "not measured" at ff_cold, where it read 0.262 mV against a 10 mV
limit, as a figure that seems not to be printed in mV; the ota1 bench now
declares it as printed (as_printed). The branch row first stood in
signoff/pending under its bare name, which signoff does not read, so the
CI run of ac4c80f ended SIGNOFF FAIL; pending rows of a check take the form
modulator:spec:ROW.


2.32 A plot left from the earlier design
----------------------------------------

The level error plot of the datasheet had been drawn from the transfer run
before ota1 was resized, where the decoded levels at -0.7 and +0.7 FS read
-0.69952 and +0.69952 FS, and was not drawn again after the resize, where
they read -0.70048 and +0.70048 FS: the plot showed each error with the
wrong sign while its caption named a later run. ``make plots`` on commit
119df17 (2026-12-25, 17:29 to 17:47 UTC) drew every plot again from its
own runs. The ota1 loop gain, noise, start-up, decimator and layout plots
came out byte for byte the same; the level error and spectrum plots
changed and were committed, and each caption now names the run of ``make
plots`` that drew it. Fix: ``make plots`` runs after every change of a
block, before the captions are written.

2.33 A third harmonic in the transistor sine record
---------------------------------------------------

The transistor sine record at tt (``make sine-tt``, commit 2de5980,
2026-12-25, 16:54 to 18:47 UTC) reads 80.89 dB against the model's 90.64 dB
at the same tone with its noise off, 9.75 dB apart, and below the 84 dB of
the SNDR row. Most of the gap is a third harmonic at -84.8 dBc that stands
in both halves of the record, and the in-band floor beside it is raised
(datasheet, section 6.5). Cause: the solver at reltol=1e-3, for the most
part. Scratch copies of the deck cut to 2118 cycles and run with ngspice
directly (2026-12-25, 18:58 to 20:54 UTC) read the third harmonic at
-89.9, -97.2 and -105.6 dBc at reltol=1e-3, 5e-4 and 3e-4, the last
within the spread of the model's (-112.9 and -101.0 dBc in the two halves
of its record), and -110.4 dBc at 1e-3 with trtol=1 (21:26 UTC); at 1e-3
it reads -96.0 and -105.3 dBc at -6 and -9 dBFS. The records at 5e-4 and
3e-4 logged 803 and 998 time reversals of the RTL co-simulation (section
2.27), so signoff would refuse them; the one with trtol=1 logged none.
Fix, not yet run: the 4096-cycle record at reltol=1e-3 with trtol=1, about
4 h 50 min of CPU on one core, longer than the rest of a session; until
it has run, the transistor figure of the sine stays listed in
signoff/pending.

2.34 Stale figures in the datasheet's characteristics table
------------------------------------------------------------

In 15 rows of the datasheet's table of electrical characteristics the tt
cell still held the figure of the design before ota1 was resized, and the
figures of the CI run of 119df17 stood one column to the right, so that
each row's source was lost: the stretch SNDR read 89.80 dB at tt where the
run gave 92.24 dB. The README's paragraph on ``make sim-tt`` and the
datasheet's section 6.3 still gave the power of the earlier design, and
the start-up row named no supply ramp. Cause: the rows were changed for
the new run without the table being read against the README's results
table. Fix: each row now holds the README's figures and source, and both
tables are read row by row against each other whenever a run changes them.

2.35 The step bench past signoff's time-out in CI
--------------------------------------------------

The CI run on a fresh clone of commit 823209f (2026-12-26, 06:23 to 08:08
UTC, 105 min 13 s on eight cores) ended SIGNOFF FAIL for integrator1: the
step bench gave no value at any of the three corners, because none had
finished within signoff's 30 minutes a run while the modulator's sign-off
ran beside it. The modulator's sign-off ended SIGNOFF OPEN with the same
rows open as before, after 6313 s. The machine was slow that day: the build
and tests took 197 s against 76 s on commit 119df17, and the agreement's
run at ff_hot took 66 minutes. The same step run at tt alone on one thread
afterwards (``signoff sim signoff/integrator1.toml step --corner tt``,
08:19 to 08:26 UTC) took 7 min 35 s of CPU and read 0.0657 mV, the figure
of earlier runs. Cause: the step bench kept signoff's default time-out,
which holds on a fast machine only. Fix: the step bench has 90 minutes a
run (``minutes = 90``), as the whole-circuit benches have (section 2.13).
With it, CI on a fresh clone of commit 1561d37 (2026-12-26, 08:31 to 10:02
UTC, 91 min 1 s on eight cores) ended SIGNOFF PASS for integrator1 after
1359 s and SIGNOFF OPEN for the modulator after 5461 s, with the worst-corner
figures of section 2 of the README and only the branch row open.
