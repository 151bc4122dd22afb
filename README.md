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
 inp, inn --> integrator1 ----- x1 -------> integrator2 ----- x2 --> comparator --- y ---> dsm_ctrl --> dout
              ota1, cmfb, Cs1 2 pF,        ota2, cmfb, Cs2a,          StrongARM,    |     (kit cells)
              Ci1 8 pF, tgate switches     Cs2b, Ci2, switches        SR latch      |
                ^                             ^                                     |
 clk ------> clkgen (kit cells): p1 p1d p2 p2d and complements, dp dn = p2d gated by y and not y
 bias (constant-gm, start-up): vbp vbpc vbnc vbn vcmi to both integrators
```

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

## 2. Results

The results below were printed by the sign-off run
`signoff run signoff/modulator.toml` inside `.ci/run` on a fresh clone of
2026-12-24 at 10:29 UTC, with the whole-circuit decks at rshunt=1e12 (held to five cores), with the first integrator simulated from its
extraction with the parallel fingers merged wherever a bench holds it. The
datasheet (`doc/datasheet.rst`) gives the source of each figure, the drawn
integrator's own configuration and the runs outside CI. The rows are listed
in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Decoded level at +0.5 FS, error | within 1.5% FS | -0.048% | 0.000% | 0.048% | integrator1 extracted |
| Decoded levels at -0.7, 0, +0.7 FS, worst error | 1.5% FS at tt | 0.096% | | | integrator1 extracted |
| Total power | 36 uW at tt | 26.3 uW | 17.0 uW | 42.2 uW | integrator1 extracted |
| In-band input noise, 1 to 500 Hz (estimate from .noise) | 20 uVrms | 13.4 uV | 11.4 uV | 15.9 uV | integrator1 extracted |
| ota1 DC gain, integrating phase | 60 dB | 76.3 dB | 75.4 dB | 76.3 dB | ota1 extracted |
| ota1 gain, outputs at vcm +/- 0.4 V | 70 dB | 74.5 dB | 74.0 dB | 71.5 dB | ota1 extracted |
| ota1 phase margin, phase 2 / phase 1 | 60 deg | 89.1 / 78.2 | 89.4 / 79.6 | 89.0 / 78.1 | ota1 extracted |
| ota1 common-mode phase margin, phase 2 / phase 1 | 60 deg | 87.0 / 81.6 | 87.0 / 82.1 | 87.3 / 82.2 | ota1 extracted |
| ota2 phase margin, phase 2 / phase 1 | 60 deg | 89.8 / 89.2 | 90.0 / 89.5 | 89.7 / 89.0 | schematic |
| ota2 common-mode phase margin, phase 2 / phase 1 | 60 deg | 87.7 / 83.6 | 88.2 / 82.6 | 87.8 / 84.5 | schematic |
| Bias start-up after 1.71 V | 20 us | 0.71 us | 2.60 us | 1.04 us | schematic |
| Clock non-overlap gap | 2 ns | 2.81 ns | 3.78 ns | 2.43 ns | schematic |
| Delayed-phase fall | 1 ns | 1.53 ns | 2.12 ns | 1.31 ns | schematic |
| Offset spread at zero input, 8 mismatch samples | reported | 0.18% FS | | | integrator1 extracted |
| Comparator offset spread, 30 samples | reported | 10.0 mV | | | schematic |
| ota1 offset spread in integrator1, 30 samples | reported | 1.47 mV | | | integrator1 extracted |
| Step settling, summing node at p2 fall (integrator1.toml) | 1.8 mV | 0.169 mV | 0.291 mV | 0.140 mV | integrator1 extracted |
| SNDR, -3 dBFS, model | 84 dB | not built | not built | not built | |
| Model against transistors, DC level | 0.5% FS | not built | not built | not built | |

signoff prints these rows as met on the schematic, because every bench
also holds blocks that are not drawn. The verdict of that run is SIGNOFF
OPEN: every row that is built is met, and the open items are listed in
`signoff/pending` and in section 5. `signoff run signoff/integrator1.toml`
ends SIGNOFF PASS, with no DRC error, an LVS match of integrator1 and ota1,
its settling row met and the planted layout fault caught.

## 3. Use

The netlists, the synthesised logic and its SPICE, the layout of the first
integrator and its extraction with the parallel fingers merged (which the
whole-circuit benches simulate) are built from source by `make`. One command simulates the whole modulator at the typical corner at
+0.5 FS and prints its decoded level (level_fs), the level error and the total
power:

    make sim-tt

The tests run as CI runs them with:

    make test

`.ci/run` installs what it uses, builds everything, runs `make test`, runs
`signoff run` whole on each configuration in `signoff/` and prints
`signoff/pending`. Longer runs outside CI are `make long-tt` (a 1344-cycle
sine record at reltol=3e-4 with bypass=1 and rshunt=1e12, about 73 minutes alone on one core on 2026-12-24), `make crossings` (block benches at the corner
crossings) and `make plots` (the layout picture).

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem, Magic, KLayout, Yosys and the
sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest.

The wall time of each bench in the sign-off run inside `.ci/run` on a fresh
clone of 2026-12-24 at 05:36 UTC, with up to eight benches at a time on eight
cores and a 1344-cycle long record (`make long-tt`) beside them throughout,
is given in the following table. The times were read from the run folders'
file times. With the long record and the comparator's mismatch samples the
machine ran nine to ten ngspice processes at moments.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc (whole circuit, 192 cycles) | 6.4 min | 6.7 min | 6.1 min |
| transfer (three levels, each started while fewer than eight ngspice run) | 10.8 min (6.8 to 7.3 min a level) | | |
| offset (8 samples at tt) | 6.1 to 6.7 min (first four), 6.8 to 7.9 min (last four) | | |
| comparator (30 mismatch samples) | 0.2 to 0.4 min a sample | | |
| clkgen | 0.5 min | 0.6 min | 0.5 min |
| other block benches | under 0.2 min each | | |

The whole of `.ci/run` took 18 min 59 s (the build and tests 14 s,
integrator1's configuration 63 s, the modulator's sign-off 1139 s) and ended
SIGNOFF PASS for integrator1 and SIGNOFF OPEN for the modulator, within the
30 minutes that CI aims at. Its whole-circuit runs went in two waves of 6 to
8 minutes. The machine's speed moves by a factor of two to four between
days: the green CI run of 2026-12-24 at 02:26 UTC, on the same circuit and decks
but for the transfer bench's start rule, took 40 min 37 s with waves of 21 to 25
and 15.5 to 16.6 minutes, and one whole-circuit run of 192 cycles at tt
alone on one thread took 4 min 13 s on 2026-12-23 at 18:43 UTC and 11 min
21 s on 2026-12-24 at 01:53 UTC (`signoff sim signoff/modulator.toml dc
--corner tt`), against the 6 minutes of CPU of the architecture, section 5.
The decks run with bypass=1, a quarter less CPU (design failures, section
2.15), and each whole-circuit run may take 90 minutes, so that a slow
machine does not fail CI by its clock alone. The agreement bench of the loop
model will add one whole-circuit run at each corner, which fits in the
second wave (six runs now), and the model bench its block runs; CI's time is
to be measured again when they come.

The same `.ci/run` on a fresh clone of 2026-12-24 at 06:44 UTC, held to two
cores with `taskset -c 0,1` (signoff then runs two benches at a time, as on
a machine of two cores) and with a 1344-cycle long record on a third core,
took 49 min 3 s: the build and tests 13 s, integrator1's configuration
112 s, the modulator's sign-off 2942 s, ending SIGNOFF PASS and SIGNOFF
OPEN with the same figures (dc_level 0.0481 %FS, power 26.33 uW at tt). Its
dc runs took 5.8 and 6.3 minutes at tt and ss_cold and 12.7 at ff_hot,
which shared the two cores with the three transfer levels (15 minutes
together), and its offset samples 4.8 to 6.9 minutes each. The fourteen
whole-circuit runs are about 77 minutes of CPU, so on two cores CI exceeds
the 30 minutes that it aims at; this stands open in `signoff/pending`
(`ci_time_two_cores`).

A `.ci/run` on a fresh clone (2026-12-24 at 09:46 UTC, commit
8c9c819), held to four cores with `taskset -c 2,4,5,7` while four
1344-cycle long records ran on four other cores, took 29 min 12 s: the
build and tests 13 s, integrator1's configuration 47 s (SIGNOFF PASS), the
modulator's sign-off 1753 s (SIGNOFF OPEN, 17 of 28 items passed, the rest
the rows of the loop model, the agreement, the logic bench and the flow,
which are not built yet), with the same figures. Its dc runs took 5.7 to
6.4 minutes, its offset samples 4.6 to 5.5, and the transfer command 28
minutes, its levels sharing the four cores with the other benches.

After the whole-circuit decks gained rshunt=1e12 (design failures, section
2.11), `.ci/run` on a fresh clone of 2026-12-24 at 10:29 UTC, held to five
cores with `taskset -c 2,3,4,5,7` while three long records ran on other
cores, took 26 min 11 s: the build and tests 13 s, integrator1's
configuration 49 s (SIGNOFF PASS), the modulator's sign-off 1572 s (SIGNOFF
OPEN, 17 of 28 items passed, the rest not built yet). Its dc runs took 6.3
to 7.4 minutes, its offset samples 5.9 to 7.2 and its transfer levels 6.9
to 19.9, with eight ngspice processes on the machine most of the time.
The figures of section 2 are from this run.

## 5. Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints: the loop model and its SNDR rows, the model-against-transistors
agreement, the logic bench and flow, the planted model and logic faults,
ota1's gain over its swing at 1.71 V and 125 C (68.3 and 66.6 dB against
70 dB) and CI's time when held to two cores (49 min 3 s against 30). The
kit flip-flops that long whole-circuit records mis-solved are cured by
rshunt=1e12 in every whole-circuit deck, on the evidence of the records in
the datasheet, section 6.1, and every record check still fails a run in
which the event returns; the record of `make long-tt` at its setting
(reltol=3e-4, bypass=1, rshunt=1e12) was clean.

## 6. Repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | integrators, their switch and capacitor networks, and top level |
| layout/ | Magic script of the first integrator and its ota1 cell |
| rtl/ | dsm_ctrl |
| flow/ | synthesis script and the gate-netlist to SPICE generator |
| benches/ | ngspice decks and their scripts |
| model/ | decoder, loop equations, noise arithmetic |
| tests/ | pytest tests and their cases |
| signoff/ | sign-off configuration, the lock's copy, pending list |
| doc/ | datasheet, design review, design failures |
