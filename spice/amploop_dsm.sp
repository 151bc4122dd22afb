* ==============================================================================
* amploop_dsm.sp : second-order delta-sigma modulator, top level
* ==============================================================================
* The leaf cells, the integrators and the synthesised dsm_ctrl are included by
* the caller. Capacitors named cw* are estimated wire loads.

.subckt amploop_dsm vdd vss inp inn vrefp vrefn vcm clk rst_n dout valid

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------
xbias   vdd vss vbp vbpc vbnc vbn vcmi                            bias
xclk    vdd vss clk y p1 p1b p1d p1db p2 p2b p2d p2db
+       dp dpb dn dnb                                             clkgen

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
xint1   vdd vss inp inn vrefp vrefn vcm vcmi x1p x1n
+       p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+       int_rst int_rstb vbp vbpc vbnc vbn                        integrator1
xint2   vdd vss x1p x1n vrefp vrefn vcm vcmi x2p x2n
+       p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
+       int_rst int_rstb vbp vbpc vbnc vbn                        integrator2
xcmp    vdd vss x2p x2n p1 y yb                                   comparator

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The bench clock has 2 ns edges, beyond the 1.5 ns input transition of the
* kit's flip-flops, so the logic takes its clock through a buffer.
xclkbuf clk vss vss vdd vdd clk_logic                             sky130_fd_sc_hd__clkbuf_2
xctl    vdd vss clk_logic rst_n y dout valid int_rst int_rstb     dsm_ctrl

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwx1p   x1p   vss  50f
cwx1n   x1n   vss  50f
cwx2p   x2p   vss  20f
cwx2n   x2n   vss  20f
cwy     y     vss  20f
cwvcmi  vcmi  vss  100f
cwrst   int_rst   vss  50f
cwrstb  int_rstb  vss  50f

.ends amploop_dsm
