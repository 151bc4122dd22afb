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
