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
| valid | output | high from the 64th rising edge after the integrators' release, when dout is settled; low at once with rst_n |

## 2. Results

The results below were printed by the sign-off run
`signoff run signoff/modulator.toml` inside `.ci/run` on a fresh clone of
commit a819c7b, which ended on 2026-12-25 at 05:41 UTC, with the first
integrator simulated from its extraction with the parallel fingers merged
wherever a bench holds it. The datasheet (`doc/datasheet.rst`) gives the
source of each figure, the loop model's parameters and error budget, the
drawn integrator's own configuration and the runs outside CI. The rows are
listed in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Decoded level at +0.5 FS, error (agreement's record) | within 1.5% FS | 0.000% | 0.000% | 0.000% | integrator1 extracted |
| Decoded levels at -0.7, 0, +0.7 FS, worst error | 1.5% FS at tt | 0.048% | | | integrator1 extracted |
| Total power (agreement's record) | 36 uW at tt | 31.0 uW | 20.2 uW | 49.4 uW | integrator1 extracted |
| In-band input noise, 1 to 500 Hz (estimate from .noise) | 20 uVrms | 13.3 uV | 11.3 uV | 15.8 uV | integrator1 extracted |
| ota1 DC gain, integrating phase | 60 dB | 76.3 dB | 75.1 dB | 76.3 dB | ota1 extracted |
| ota1 gain, outputs at vcm +/- 0.4 V | 70 dB | 74.5 dB | 73.8 dB | 71.4 dB | ota1 extracted |
| ota1 phase margin, phase 2 / phase 1 | 60 deg | 89.1 / 78.2 | 89.4 / 79.7 | 89.0 / 78.1 | ota1 extracted |
| ota1 common-mode phase margin, phase 2 / phase 1 | 60 deg | 87.0 / 82.3 | 87.0 / 82.9 | 87.2 / 82.9 | ota1 extracted |
| ota2 phase margin, phase 2 / phase 1 | 60 deg | 89.8 / 89.2 | 90.0 / 89.5 | 89.7 / 89.0 | schematic |
| ota2 common-mode phase margin, phase 2 / phase 1 | 60 deg | 87.7 / 83.6 | 88.2 / 82.6 | 87.8 / 84.4 | schematic |
| Bias start-up after 1.71 V, modulator in reset as the load | 20 us | 7.24 us | 9.75 us | 4.19 us | integrator1 extracted |
| Clock non-overlap gap | 2 ns | 2.81 ns | 3.78 ns | 2.43 ns | schematic |
| Delayed-phase fall | 1 ns | 1.53 ns | 2.12 ns | 1.31 ns | schematic |
| Offset spread at zero input, 8 mismatch samples | reported | 0.15% FS | | | integrator1 extracted |
| Comparator offset spread, 30 samples | reported | 10.0 mV | | | schematic |
| ota1 offset spread in integrator1, 30 samples | reported | 1.66 mV | | | integrator1 extracted |
| Step settling, summing node at p2 fall (integrator1.toml) | 1.8 mV | 0.124 mV | 0.202 mV | 0.171 mV | integrator1 extracted |
| SNDR, -3 dBFS, worst of three tones, power mean of 40 seeds | 84 dB; 90 dB at tt (stretch) | 89.80 dB | 90.98 dB | 88.53 dB | model from block runs |
| Model against transistors, level at +0.5 FS | 0.5% FS | 0.000% | 0.000% | -0.048% | model, integrator1 extracted |
| Model stepped from the transistors' states | 5% | 0.127% | 0.111% | 0.141% | model, integrator1 extracted |
| Logic bench: failures / checks; unknown outputs after reset | 0 / at least 1; 0 | 0 / 89734; 0 | | | Icarus |
| Routed logic: violations, derate, worst setup / hold slack | 0, 5%, 0 ns | 0, 5%, 10.09 / 0.12 ns | | | OpenROAD, slow and fast |

signoff prints these rows as met on the schematic, because every bench
also holds blocks that are not drawn. The verdict of that run is
SIGNOFF PASS: all 29 rows are met and the three planted faults are caught.
The stretch row of the SNDR at tt is printed as missed (89.80 against
90 dB, a spread of 0.46 dB a seed) and gates nothing. `signoff/pending`
holds the open items of the project's own, listed in section 5.
`signoff run signoff/integrator1.toml` ends SIGNOFF PASS, with no DRC
error, an LVS match of integrator1 and ota1, its settling row met and the
planted layout fault caught. The planted faults of the modulator's
configuration are a bias start-up slip (1150 us at tt and ss_cold, 160 us
at ff_hot), a ten times longer tail in ota2 that the model's SNDR row
catches at every corner (68.07, 62.77 and 78.69 dB at tt, ss_cold and
ff_hot), and valid one cycle early in dsm_ctrl. The usable input range is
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

It took 11 min 52 s from a built tree on 2026-12-24, ending at 22:24 UTC, with three
other simulations on the machine, and printed level_fs = 0.5,
level_error_pct = 0 and power_uw = 26.371.

The tests run as CI runs them with:

    make test

`.ci/run` installs what it uses, builds everything, runs `make test`, runs
`signoff run` whole on each configuration in `signoff/` and prints
`signoff/pending`. Longer runs outside CI are `make long-tt` (a 1344-cycle
sine record at reltol=3e-4 and rshunt=1e12 on dsm_ctrl's kit cells, about
2 h 15 min of CPU), `make sine-tt` (a -3 dBFS sine on bin 2 of a 4096-cycle
record at tt at the long record's reltol on dsm_ctrl's RTL, set beside the
model at the same tone with its noise off, an estimated three and a half
hours on one core), `make profile-tt` (the cost of a whole-circuit run and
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

The run of section 2 (`.ci/run` on a fresh clone of commit a819c7b, ending
2026-12-25 at 05:41 UTC, on eight cores, with one long record beside it)
took 28 min 48 s, within the 30 minutes that CI aims at: the build and
tests 58 s, integrator1's configuration 107 s, the modulator's sign-off
1564 s, of which the planted faults took 202 s. It holds fourteen
whole-circuit runs of 198 cycles: the agreement at three corners on
dsm_ctrl's kit cells, which also gives the decoded level and the power, and
the transfer levels and eight offset samples on its RTL in d_cosim, which
costs half as much CPU. `make bench-times` lists the wall time of every
bench run (datasheet, section 6.4). Each whole-circuit run may take 90
minutes, so that a slow machine does not fail CI by its clock alone. Earlier CI runs and their times are recorded in
design failures, section 2.24.

## 5. Open items

Everything not met or not built is listed in `signoff/pending`, which CI
prints: ota1's gain over its swing at 1.71 V and 125 C (68.3 and 66.6 dB
against 70 dB), the stretch SNDR at tt
(89.80 dB against 90 dB as a mean over 40 seeds), and the findings of the
design review not built yet (design review, R19, R20, R23, R24 and R26). No
transistor-level record of the -3 dBFS sine stands beside the model yet,
because one cost about 7 hours of CPU with dsm_ctrl on its kit cells; the
record now runs dsm_ctrl from its RTL, at about half the CPU, and has not
been run that way (`make sine-tt`, datasheet section 6.5).

## 6. Repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | integrators, their switch and capacitor networks, and top level |
| layout/ | Magic script of the first integrator and its ota1 cell |
| rtl/ | dsm_ctrl |
| tb/ | Icarus benches of dsm_ctrl |
| flow/ | synthesis script, OpenROAD flow settings and constraints |
| benches/ | ngspice decks and the scripts that run and read them |
| tools/ | build tools that the Makefile runs: gate netlist to SPICE, finger merging, extracted wiring loads, bench times of a sign-off run |
| model/ | decoder, loop model with its error terms, spectrum, error budget, agreement, noise arithmetic |
| tests/ | pytest tests and their cases |
| signoff/ | sign-off configuration, the lock's copy, pending list |
| doc/ | datasheet, design review, design failures, plots and the scripts that draw them |
