# amploopmodulator

amploopmodulator is a second-order switched-capacitor delta-sigma modulator on
SKY130 at 1.8 V. It is the ADC core of a loop-powered 4-20 mA transmitter: a
1 to 500 Hz sensor band is converted at OSR 256 from a 256 kHz clock to a 1-bit
stream, for 84 dB SNDR within 36 uW. The loop is Boser-Wooley with its first
state scaled by one half. Its first integrator is MDAC-style, so the sampling
capacitor Cs1 also serves as the 1-bit DAC and the loop gain depends on no
capacitor ratio. Full scale (FS) is the bench reference, 0.9 V differential.

## 1. Block diagram

```
             vrefp vrefn vcm                 vrefp vrefn vcm
                |    |    |                     |    |    |
 inp, inn --> integrator1 ----- x1 -------> integrator2 ----- x2 --> comparator --- y ---> dsm_ctrl --> dout, valid
              ota1, cmfb, Cs1 2 pF,        ota2, cmfb, Cs2a,          StrongARM,    |     (kit cells)      |
              Ci1 8 pF, tgate switches     Cs2b, Ci2, switches        SR latch      |                      v
                ^                             ^                                     |     ratio --> sinc3 decimator --> word (26 bits),
 clk ------> clkgen (kit cells): p1 p1d p2 p2d and complements, dp dn = p2d gated by y and not y         R = 64, 128, 256     word_valid
 bias (constant-gm, start-up): vbp vbpc vbnc vbn vcmi to both integrators
```

The sinc3 decimator (`rtl/sinc3.sv`) is logic of its own beside the IP:
it turns dout into 26-bit words at 4, 2 or 1 kHz (datasheet, section 9).

The ports of the IP are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | differential input about vcm |
| vrefp, vrefn | input | references, vcm plus and minus 0.45 V |
| vcm | input | 0.9 V common mode |
| clk | input | 256 kHz, 50% duty |
| rst_n | input | active-low reset; the integrators are released on the second rising clock edge |
| dout | output | bitstream, registered on the falling clock edge |
| valid | output | high from the 64th rising edge after the integrators' release, when dout is settled; low at once with rst_n |

## 2. Results

The results below were printed by the sign-off run
`signoff run signoff/modulator.toml` inside `.ci/run` on a fresh clone of
commit 119df17, which ended on 2026-12-25 at 17:27 UTC, with the first
integrator simulated from its extraction with the parallel fingers merged
wherever a bench holds it. The datasheet (`doc/datasheet.rst`) gives the
source of each figure, the loop model's parameters and error budget, the
drawn integrator's own configuration and the runs outside CI. The rows are
listed in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Decoded level at +0.5 FS, error (agreement's record) | within 1.5% FS | 0.000% | 0.048% | 0.000% | integrator1 extracted |
| Decoded levels at -0.7, 0, +0.7 FS, worst error | 1.5% FS at tt | 0.048% | | | integrator1 extracted |
| Total power (agreement's record) | 36 uW at tt | 32.8 uW | 22.3 uW | 50.0 uW | integrator1 extracted |
| In-band input noise, 1 to 500 Hz (estimate from .noise) | 20 uVrms | 9.27 uV | 8.01 uV | 11.05 uV | integrator1 extracted |
| ota1 DC gain, integrating phase | 60 dB | 75.9 dB | 73.9 dB | 76.7 dB | ota1 extracted |
| ota1 gain, outputs at vcm +/- 0.4 V | 70 dB | 73.8 dB | 71.8 dB | 71.0 dB | ota1 extracted |
| ota1 lowest branch current in the largest step, share of the tail (project row) | 10% | 0% | 0% | 1.8% | ota1 and integrator1 extracted, missed |
| ota1 output common mode from vcm (project row) | 10 mV | 0.35 mV | -2.33 mV | 3.37 mV | ota1 extracted |
| ota1 phase margin, phase 2 / phase 1 | 60 deg | 83.3 / 71.9 | 85.4 / 75.2 | 81.9 / 70.5 | ota1 extracted |
| ota1 common-mode phase margin, phase 2 / phase 1 | 60 deg | 86.7 / 82.9 | 86.6 / 82.8 | 86.9 / 83.7 | ota1 extracted |
| ota2 phase margin, phase 2 / phase 1 | 60 deg | 84.6 / 79.7 | 84.8 / 79.7 | 85.0 / 80.5 | schematic |
| ota2 common-mode phase margin, phase 2 / phase 1 | 60 deg | 82.6 / 75.0 | 82.4 / 73.7 | 83.1 / 76.5 | schematic |
| Bias start-up after 1.71 V, 10 us supply ramp, modulator in reset as the load | 20 us | 7.17 us | 11.05 us | 4.05 us | integrator1 extracted |
| Clock non-overlap gap | 2 ns | 2.81 ns | 3.78 ns | 2.43 ns | schematic |
| Delayed-phase fall | 1 ns | 1.53 ns | 2.12 ns | 1.31 ns | schematic |
| Offset spread at zero input, 8 mismatch samples | reported | 0.24% FS | | | integrator1 extracted |
| Comparator offset spread, 30 samples | reported | 10.0 mV | | | schematic |
| ota1 offset spread in integrator1, 30 samples | reported | 1.77 mV | | | integrator1 extracted |
| Step settling, summing node at p2 fall (integrator1.toml) | 1.8 mV | 0.066 mV | 0.130 mV | 0.166 mV | integrator1 extracted |
| SNDR, -3 dBFS, worst of three tones, power mean of 40 seeds | 84 dB; 90 dB at tt (stretch) | 92.24 dB | 93.17 dB | 91.34 dB | model from block runs |
| Model against transistors, level at +0.5 FS | 0.5% FS | 0.000% | -0.048% | 0.000% | model, integrator1 extracted |
| Model stepped from the transistors' states | 5% | 0.159% | 0.144% | 0.164% | model, integrator1 extracted |
| Logic bench: failures / checks; unknown outputs after reset | 0 / at least 1; 0 | 0 / 89734; 0 | | | Icarus |
| Routed logic: violations, derate, worst setup / hold slack | 0, 5%, 0 ns | 0, 5%, 10.09 / 0.12 ns | | | OpenROAD, slow and fast |
| Decimator bench: failures / checks; unknown outputs after reset (project rows) | 0 / at least 1; 0 | 0 / 73222; 0 | | | Icarus, RTL and netlist |
| Routed decimator: violations, derate, worst setup / hold slack (project rows) | 0, 5%, 0 ns | 0, 5%, 497.66 / 0.20 ns | | | OpenROAD, slow and fast |

signoff prints these rows as met on the schematic, because every bench
also holds blocks that are not drawn. The verdict of that run is
SIGNOFF OPEN: every row of the specification is met, the stretch SNDR at tt
among them (92.24 dB as the power mean of 40 noise seeds, a figure of merit
of 164.1 dB at 32.8 uW), and the four planted faults are caught. The one
row missed is the project's own branch row, the lowest current of ota1's
steered branch during the largest step, which stays listed in
`signoff/pending` with its three attempts (section 5). Outside CI, the
transistor-level record of a -3 dBFS sine at tt (`make sine-tt`) reads
80.89 dB with no thermal noise, 9.75 dB below the model at the same tone
and below the 84 dB that the SNDR row holds the model to. Most of the gap
is a third harmonic left by the solver at reltol=1e-3: scratch records of
2118 cycles at reltol=3e-4, or at 1e-3 with trtol=1, read within the
model's spread. The whole record at 1e-3 with trtol=1, the setting at
which the RTL co-simulation keeps up (about 4 h 50 min of CPU), has not
run, so the model's SNDR figures above are not yet
borne out by an accepted transistor record, and the sine stays listed in
`signoff/pending` (section 5; datasheet, section 6.5).
`signoff run signoff/integrator1.toml` ends SIGNOFF PASS, with no DRC
error, an LVS match of integrator1 and ota1, its settling row met and the
planted layout fault caught. The planted faults of the modulator's
configuration are a bias start-up slip, a ten times longer tail in ota2
that the model's SNDR row catches at every corner, valid one cycle early in
dsm_ctrl, and the decimator's first comb fed from the third integrator's
register instead of its new value, which its bench reads as 15490 failed
checks. The usable input range is
+/-0.9 FS for DC and -1 dBFS for a sine (model, datasheet section 7.4).

## 3. Use

The netlists, the synthesised logic and its SPICE, the layout of the first
integrator and its extraction with the parallel fingers merged (which the
whole-circuit benches simulate) are built from source by `make`. One command
simulates the whole modulator at the typical corner at +0.5 FS beside the
loop model (the agreement bench) and prints the decoded level (level_fs),
its error (level_error_pct), the total power over the decoding window
(power_uw) and the model's agreement with the record:

    make sim-tt

It prints the tt figures of the agreement's record in section 2's table.
In the sign-off run named there, that record read level_fs = 0.5
(level_error_pct = 0), power_uw = 32.8 to three figures, gap_pct = 0 (the
model's level less the transistors') and step_error_pct = 0.159; section 4
gives its time in that run.

The tests run as CI runs them with:

    make test

`.ci/run` installs what it uses, builds everything, runs `make test`, runs
`signoff run` whole on each configuration in `signoff/`, side by side,
prints each report whole in order and prints `signoff/pending`. Longer runs outside CI are `make long-tt` (a 1344-cycle
sine record at reltol=3e-4 and rshunt=1e12 on dsm_ctrl's kit cells, about
2 h 15 min of CPU), `make sine-tt` (a -3 dBFS sine on bin 2 of a 4096-cycle
record at tt on dsm_ctrl's RTL at the transfer runs' reltol=1e-3, set
beside the model at the same tone with its noise off, 1 h 53 min of CPU on
one core; it reads 80.89 dB against the model's 90.64 dB, most of the gap
the solver's at that reltol, datasheet section 6.5), `make profile-tt` (the cost of a whole-circuit run and
its parts), `make bench-times` (the wall time of each bench run of the last
sign-off run), `make crossings` (block benches at the corner crossings) and
`make plots`
(the datasheet's plots, each drawn by a script in `doc/plots/` from a
`signoff sim` run that it names).

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs make, patch, ngspice, xschem, Magic, Netgen,
KLayout, Yosys, Icarus Verilog, OpenROAD with its flow scripts under
`$FLOW_HOME` (/opt/orfs/flow unless set, in `flow/run.sh`), the sky130A PDK
under `$PDK_ROOT`, and Python 3 with NumPy, SciPy and pytest. `.ci/run`
checks each of them first. `make plots` also needs Matplotlib.

The run of section 2 (`.ci/run` on a fresh clone of commit 119df17,
2026-12-25, 16:54 to 17:27 UTC, pinned to seven of the eight cores while
the transistor sine record ran on the eighth) took 33 min 17 s, over the 30
minutes that CI aims at (listed in `signoff/pending` as `ci_time`): the
build and tests 76 s, integrator1's configuration 148 s, the modulator's
sign-off 1773 s, of which the planted faults took 303 s. CI now runs the
two configurations side by side: on a fresh clone of commit 4f4672b
(2026-12-25, 17:48 to 18:19 UTC, on the same seven cores beside the same
record) it took 30 min 25 s with the same figures, integrator1's sign-off
ending after 535 s and the modulator's after 1825 s, whose spec check took
1487 s against 1470 s. The last run, on a fresh clone of commit 1561d37
(2026-12-26, 08:31 to 10:02 UTC, on eight cores on a slow day), took
91 min 1 s with the same figures, SIGNOFF PASS for integrator1 and SIGNOFF
OPEN for the modulator (design failures, section 2.35). In the run of
119df17 the critical path was the agreement's three runs on dsm_ctrl's kit
cells, which ended 995 to 1223 s into the modulator's sign-off; the
mismatch samples and the decimator's flow, which wait
for free cores, ended at about 1460 s.
At its peak the modulator's sign-off runs about 25 ngspice processes at
once on the cores it has, since the model, agreement and transfer commands
run their block runs and levels side by side beside signoff's own runs
(15 GB of the 24 GB of memory in use at 17:01 UTC). It holds
fourteen whole-circuit runs of 198 cycles: the agreement at three corners
on dsm_ctrl's kit cells, which also gives the decoded level and the power,
and the transfer levels and eight offset samples on its RTL in d_cosim,
which costs half as much CPU. `make bench-times` lists the wall time of
every bench run (datasheet, section 6.4). Each whole-circuit run, and each
run of integrator1's step bench, may take 90 minutes, so that a slow
machine does not fail CI by its clock alone. Earlier CI runs and their
times are recorded in design failures, sections 2.24 and 2.35.

## 5. Open items

Everything not met or not built is listed in `signoff/pending`, which CI
prints: ota1's gain over its swing at 1.71 V and 125 C (65.8 and 63.6 dB
against 70 dB after four attempts), the lowest branch current of ota1
during the largest step (0% of the tail at tt against 10%, because the tail
node discharges through the steered device while the kick moves the
inputs), the transistor-level record of the -3 dBFS sine at tt (`make
sine-tt`, datasheet section 6.5), which reads 80.89 dB with no thermal
noise, 9.75 dB below the model at the same tone and below the 84 dB that
the SNDR row holds the model to, most of it a third harmonic at -84.8 dBc
that the solver leaves at reltol=1e-3 (scratch records at 3e-4, or at 1e-3
with trtol=1, read within the model's spread; the whole record at the
latter, about 4 h 50 min of CPU, has not run), and
CI's time, at best 30 min 25 s on seven cores (91 min 1 s in the last
run, on a slow day) against the 30 minutes it aims
at (section 4; design failures, section 2.35).

## 6. Repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | integrators, their switch and capacitor networks, and top level |
| layout/ | Magic script of the first integrator and its ota1 cell |
| rtl/ | dsm_ctrl and the sinc3 decimator |
| tb/ | Icarus benches of dsm_ctrl and the sinc3 decimator |
| flow/ | synthesis script, OpenROAD flow settings and constraints |
| benches/ | ngspice decks and the scripts that run and read them |
| tools/ | build tools that the Makefile runs: gate netlist to SPICE, finger merging, extracted wiring loads, bench times of a sign-off run, and the decimator's case writer and figures |
| model/ | decoder, loop model with its error terms, spectrum, error budget, agreement, noise arithmetic, bit-exact sinc3 decimator |
| tests/ | pytest tests and their cases |
| signoff/ | sign-off configuration, the lock's copy, pending list |
| doc/ | datasheet, design review, design failures, plots and the scripts that draw them |
