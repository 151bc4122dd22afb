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

The results below are from the schematic at transistor level, printed by the
sign-off run `signoff run signoff/modulator.toml` of 2026-12-23, the run that
`.ci/run` makes. The datasheet (`doc/datasheet.rst`) gives the runs behind
each figure and the verification records. The rows are listed in the
following table.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Decoded level at +0.5 FS, error | within 1.5% FS | 0.048% | 0.048% | -0.048% |
| Decoded levels at -0.7, 0, +0.7 FS, worst error | 1.5% FS at tt | 0.096% | | |
| Total power | 36 uW at tt | 26.3 uW | 19.2 uW | 41.8 uW |
| In-band input noise, 1 to 500 Hz (estimate from .noise) | 20 uVrms | 12.3 uV | 10.5 uV | 14.6 uV |
| ota1 DC gain, integrating phase | 60 dB | 80.5 dB | 80.3 dB | 78.9 dB |
| ota1 phase margin, phase 2 / phase 1 | 60 deg | 92.1 / 82.8 | 92.3 / 84.2 | 92.0 / 82.5 |
| ota1 common-mode phase margin, phase 2 / phase 1 | 60 deg | 87.3 / 82.2 | 87.1 / 81.7 | 87.5 / 83.1 |
| ota2 phase margin, phase 2 / phase 1 | 60 deg | 89.8 / 89.3 | 90.1 / 89.7 | 89.7 / 89.1 |
| ota2 common-mode phase margin, phase 2 / phase 1 | 60 deg | 88.2 / 84.8 | 88.5 / 83.8 | 88.2 / 85.5 |
| Bias start-up after 1.71 V | 20 us | 0.78 us | 2.76 us | 1.06 us |
| Clock non-overlap gap | 2 ns | 3.01 ns | 2.51 ns | 2.43 ns |
| Delayed-phase fall | 1 ns | 1.75 ns | 1.75 ns | 1.42 ns |
| Offset spread at zero input, 8 mismatch samples | reported | 0.26% FS | | |
| SNDR, -3 dBFS, model | 84 dB | not built | not built | not built |
| Model against transistors, DC level | 0.5% FS | not built | not built | not built |

The verdict of that run is SIGNOFF OPEN: every row that is built is met, and
the open items are listed in `signoff/pending` and in section 5.

## 3. Use

The netlists, the synthesised logic and its SPICE are built from source by
`make`. One command simulates the whole modulator at the typical corner at
+0.5 FS and prints its decoded level (level_fs), the level error and the total
power:

    make sim-tt

The tests run as CI runs them with:

    make test

`.ci/run` installs what it uses, builds everything, runs `make test`, runs
`signoff run signoff/modulator.toml` whole and prints `signoff/pending`.

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem, Yosys and the sky130A PDK under
`$PDK_ROOT`, and Python 3 with NumPy and pytest.

The wall time of each bench in the sign-off run of `.ci/run` on a fresh clone
(2026-12-23), with up to eight benches at a time on eight cores, is given in
the following table. The figures of that run equal those of section 2.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| dc (whole circuit, 192 cycles) | 5.3 min | 6.5 min | 5.6 min |
| transfer (three levels at once) | 5.7 min | | |
| offset (8 samples at tt) | 4.0 to 5.8 min | | |
| clkgen | 22 s | 21 s | 22 s |
| startup | 6 s | 6 s | 7 s |
| ota1, ota2, noise | 1 s or less each | 1 s or less each | 1 s or less each |

The sign-off step took 10 minutes and the whole of `.ci/run` about 12. One
whole-circuit transient of 192 cycles at tt, alone on the machine, took
4 min 28 s on one thread (`make sim-tt`), within the 6 minutes that the
architecture, section 5, allows.

## 5. Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints: the loop model and its SNDR rows, the model-against-transistors
agreement, the logic bench and flow, the layout of the first integrator, the
four planted faults, ota1's gain over its swing at ff_hot, and two findings
of the block runs (comparator resolution in the whole-circuit decks, and the
leakage of the kit's delay cell at ss and 125 C).

## 6. Repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | integrators and top level |
| rtl/ | dsm_ctrl |
| flow/ | synthesis script and the gate-netlist to SPICE generator |
| benches/ | ngspice decks and their scripts |
| model/ | decoder, loop equations, noise arithmetic |
| tests/ | pytest tests and their cases |
| signoff/ | sign-off configuration, the lock's copy, pending list |
| doc/ | datasheet, design review, design failures |
