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
`signoff run signoff/modulator.toml` of 2026-12-23 at 14:10 UTC, with the
first integrator simulated from its extraction wherever a bench holds it. The
datasheet (`doc/datasheet.rst`) gives the source of each figure, the drawn
integrator's own configuration and the runs outside CI. The rows are listed
in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Decoded level at +0.5 FS, error | within 1.5% FS | 0.000% | 0.000% | 0.000% | integrator1 extracted |
| Decoded levels at -0.7, 0, +0.7 FS, worst error | 1.5% FS at tt | 0.000% | | | integrator1 extracted |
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
| Offset spread at zero input, 8 mismatch samples | reported | 0.23% FS | | | integrator1 extracted |
| Comparator offset spread, 30 samples | reported | 10.0 mV | | | schematic |
| ota1 offset spread in integrator1, 30 samples | reported | 1.69 mV | | | integrator1 extracted |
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
sine record at reltol=1e-4, more than four hours), `make crossings` (block benches at the corner
crossings) and `make plots` (the layout picture).

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem, Magic, KLayout, Yosys and the
sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest.

The wall time of each bench in the sign-off run of 2026-12-23 at 14:10 UTC,
with up to eight benches at a time on eight cores and one long simulation
beside them, is given in the following table.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc (whole circuit, 192 cycles) | 11.8 min | 13.7 min | 11.6 min |
| transfer (three levels at once) | 12.2 min | | |
| offset (8 samples at tt) | 8.2 to 12.2 min | | |
| clkgen | 29 s | 28 s | 29 s |
| startup | 7 s | 7 s | 9 s |
| comparator (30 samples at tt) | 12 to 14 s each | | |
| ota1, ota2, noise, ota1_offset | 3 s or less each | 3 s or less each | 3 s or less each |

The spec step of that run took 20 minutes. One whole-circuit transient of 192
cycles at tt now takes 4 min 13 s alone on one thread, with integrator1 from
its extraction with the parallel fingers merged (`make sim-tt`, 2026-12-23,
18:43 UTC), against the 6 minutes that the architecture, section 5, allows.
The whole of `.ci/run` on a fresh clone (2026-12-23, 23:16 UTC, with `make
long-tt` running beside it) took 63 minutes and ended SIGNOFF PASS for
integrator1 and SIGNOFF FAIL for the modulator: dc at every corner, transfer
and five of the eight offset samples did not finish within signoff's 30
minutes a run. After a restart of the machine at about 20:04 UTC one dc run
alone took over 18 minutes of CPU against 4 min 13 s before it, so the
time-outs come mostly from a slower machine. CI is red until it is rerun at
the machine's usual speed (signoff/pending, ci_time).

## 5. Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints: the loop model and its SNDR rows, the model-against-transistors
agreement, the logic bench and flow, the planted model and logic faults,
ota1's gain over its swing at 1.71 V and 125 C (68.3 and 66.6 dB against
70 dB), and the kit flip-flops that long whole-circuit records can still
mis-solve at the default tolerances, which the sign-off decks keep (their
record checks fail any such run), `make long-tt`, whose first run at reltol=1e-4 did not finish within its 240 minutes, and CI's time (whole-circuit runs past signoff's 30 minutes a run, so CI is red).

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
