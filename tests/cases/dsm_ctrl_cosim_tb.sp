* dsm_ctrl from its RTL, driven through its kit buffers for 74 cycles
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/rtl/dsm_ctrl_cosim.spice

.param vdd = 1.8
.param period = 3.90625u

vdd       vdd     0   {vdd}
vclk      clk     0   pulse(0 {vdd} 1u 2n 2n {period/2 - 2n} {period})
vrst      rst_n   0   pwl(0 0 10u 0 10.002u {vdd} 280u {vdd} 280.002u 0 285u 0 285.002u {vdd})
vy        y       0   pulse(0 {vdd} 2.5u 2n 2n 5.5u 11.7u)
xdut      vdd 0 clk rst_n y dout valid int_rst int_rstb  dsm_ctrl
cdout     dout     0  20f
cvalid    valid    0  20f
crst      int_rst  0  50f
crstb     int_rstb 0  50f

.control
tran 5n 290u
wrdata cosim.txt v(clk) v(rst_n) v(y) v(dout) v(valid) v(int_rst) v(int_rstb)
quit
.endc
.end
