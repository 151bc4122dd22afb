* delay_cells: leakage and delay of the kit's delay cell candidates
* ==============================================================================
* delay_cells.sp : leakage and delay of candidate delay cells
* ==============================================================================
* Each candidate drives one copy of itself from its own supply branch. The
* input is low, then high, then low, with a 0.2 ns edge. leak_na is the
* supply current of one cell averaged over both input states.

vsup     vdd      0        {vdd}
vin_src  in_s     0        pwl(0 0 1u 0 1.0002u {vdd} 2.5u {vdd} 2.5002u 0)
rin      in_s     in       100

vdlygate4sd1_1    vdd      d_dlygate4sd1_1    0
xdlygate4sd1_1_a in 0 0 d_dlygate4sd1_1 d_dlygate4sd1_1 m_dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd1_1
xdlygate4sd1_1_b m_dlygate4sd1_1 0 0 d_dlygate4sd1_1 d_dlygate4sd1_1 o_dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd1_1
vdlygate4sd2_1    vdd      d_dlygate4sd2_1    0
xdlygate4sd2_1_a in 0 0 d_dlygate4sd2_1 d_dlygate4sd2_1 m_dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd2_1
xdlygate4sd2_1_b m_dlygate4sd2_1 0 0 d_dlygate4sd2_1 d_dlygate4sd2_1 o_dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd2_1
vdlygate4sd3_1    vdd      d_dlygate4sd3_1    0
xdlygate4sd3_1_a in 0 0 d_dlygate4sd3_1 d_dlygate4sd3_1 m_dlygate4sd3_1 sky130_fd_sc_hd__dlygate4sd3_1
xdlygate4sd3_1_b m_dlygate4sd3_1 0 0 d_dlygate4sd3_1 d_dlygate4sd3_1 o_dlygate4sd3_1 sky130_fd_sc_hd__dlygate4sd3_1
vclkdlybuf4s15_1  vdd      d_clkdlybuf4s15_1  0
xclkdlybuf4s15_1_a in 0 0 d_clkdlybuf4s15_1 d_clkdlybuf4s15_1 m_clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_1
xclkdlybuf4s15_1_b m_clkdlybuf4s15_1 0 0 d_clkdlybuf4s15_1 d_clkdlybuf4s15_1 o_clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_1
vclkdlybuf4s25_1  vdd      d_clkdlybuf4s25_1  0
xclkdlybuf4s25_1_a in 0 0 d_clkdlybuf4s25_1 d_clkdlybuf4s25_1 m_clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_1
xclkdlybuf4s25_1_b m_clkdlybuf4s25_1 0 0 d_clkdlybuf4s25_1 d_clkdlybuf4s25_1 o_clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_1
vclkdlybuf4s50_1  vdd      d_clkdlybuf4s50_1  0
xclkdlybuf4s50_1_a in 0 0 d_clkdlybuf4s50_1 d_clkdlybuf4s50_1 m_clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xclkdlybuf4s50_1_b m_clkdlybuf4s50_1 0 0 d_clkdlybuf4s50_1 d_clkdlybuf4s50_1 o_clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_1
vdlymetal6s2s_1   vdd      d_dlymetal6s2s_1   0
xdlymetal6s2s_1_a in 0 0 d_dlymetal6s2s_1 d_dlymetal6s2s_1 m_dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s2s_1
xdlymetal6s2s_1_b m_dlymetal6s2s_1 0 0 d_dlymetal6s2s_1 d_dlymetal6s2s_1 o_dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s2s_1
vdlymetal6s4s_1   vdd      d_dlymetal6s4s_1   0
xdlymetal6s4s_1_a in 0 0 d_dlymetal6s4s_1 d_dlymetal6s4s_1 m_dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s4s_1
xdlymetal6s4s_1_b m_dlymetal6s4s_1 0 0 d_dlymetal6s4s_1 d_dlymetal6s4s_1 o_dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s4s_1
vdlymetal6s6s_1   vdd      d_dlymetal6s6s_1   0
xdlymetal6s6s_1_a in 0 0 d_dlymetal6s6s_1 d_dlymetal6s6s_1 m_dlymetal6s6s_1 sky130_fd_sc_hd__dlymetal6s6s_1
xdlymetal6s6s_1_b m_dlymetal6s6s_1 0 0 d_dlymetal6s6s_1 d_dlymetal6s6s_1 o_dlymetal6s6s_1 sky130_fd_sc_hd__dlymetal6s6s_1
vinv_1            vdd      d_inv_1            0
xinv_1_a in 0 0 d_inv_1 d_inv_1 m_inv_1 sky130_fd_sc_hd__inv_1
xinv_1_b m_inv_1 0 0 d_inv_1 d_inv_1 o_inv_1 sky130_fd_sc_hd__inv_1
vclkinv_1         vdd      d_clkinv_1         0
xclkinv_1_a in 0 0 d_clkinv_1 d_clkinv_1 m_clkinv_1 sky130_fd_sc_hd__clkinv_1
xclkinv_1_b m_clkinv_1 0 0 d_clkinv_1 d_clkinv_1 o_clkinv_1 sky130_fd_sc_hd__clkinv_1
vbuf_1            vdd      d_buf_1            0
xbuf_1_a in 0 0 d_buf_1 d_buf_1 m_buf_1 sky130_fd_sc_hd__buf_1
xbuf_1_b m_buf_1 0 0 d_buf_1 d_buf_1 o_buf_1 sky130_fd_sc_hd__buf_1

.control
tran 5p 4u 0 5p
let half = v(vdd)[0] / 2
meas tran dlygate4sd1_1_i_low avg i(vdlygate4sd1_1) from=0.5u to=0.95u
meas tran dlygate4sd1_1_i_high avg i(vdlygate4sd1_1) from=2u to=2.45u
meas tran dlygate4sd1_1_t_rise trig v(in) val=$&half rise=1 targ v(m_dlygate4sd1_1) val=$&half cross=1
meas tran dlygate4sd1_1_t_fall trig v(in) val=$&half fall=1 targ v(m_dlygate4sd1_1) val=$&half cross=2
let dlygate4sd1_1_leak_na = (dlygate4sd1_1_i_low + dlygate4sd1_1_i_high) / 4 * 1e9
let dlygate4sd1_1_delay_ns = min(dlygate4sd1_1_t_rise, dlygate4sd1_1_t_fall) * 1e9
echo "dlygate4sd1_1_leak_na = $&dlygate4sd1_1_leak_na"
echo "dlygate4sd1_1_delay_ns = $&dlygate4sd1_1_delay_ns"
meas tran dlygate4sd2_1_i_low avg i(vdlygate4sd2_1) from=0.5u to=0.95u
meas tran dlygate4sd2_1_i_high avg i(vdlygate4sd2_1) from=2u to=2.45u
meas tran dlygate4sd2_1_t_rise trig v(in) val=$&half rise=1 targ v(m_dlygate4sd2_1) val=$&half cross=1
meas tran dlygate4sd2_1_t_fall trig v(in) val=$&half fall=1 targ v(m_dlygate4sd2_1) val=$&half cross=2
let dlygate4sd2_1_leak_na = (dlygate4sd2_1_i_low + dlygate4sd2_1_i_high) / 4 * 1e9
let dlygate4sd2_1_delay_ns = min(dlygate4sd2_1_t_rise, dlygate4sd2_1_t_fall) * 1e9
echo "dlygate4sd2_1_leak_na = $&dlygate4sd2_1_leak_na"
echo "dlygate4sd2_1_delay_ns = $&dlygate4sd2_1_delay_ns"
meas tran dlygate4sd3_1_i_low avg i(vdlygate4sd3_1) from=0.5u to=0.95u
meas tran dlygate4sd3_1_i_high avg i(vdlygate4sd3_1) from=2u to=2.45u
meas tran dlygate4sd3_1_t_rise trig v(in) val=$&half rise=1 targ v(m_dlygate4sd3_1) val=$&half cross=1
meas tran dlygate4sd3_1_t_fall trig v(in) val=$&half fall=1 targ v(m_dlygate4sd3_1) val=$&half cross=2
let dlygate4sd3_1_leak_na = (dlygate4sd3_1_i_low + dlygate4sd3_1_i_high) / 4 * 1e9
let dlygate4sd3_1_delay_ns = min(dlygate4sd3_1_t_rise, dlygate4sd3_1_t_fall) * 1e9
echo "dlygate4sd3_1_leak_na = $&dlygate4sd3_1_leak_na"
echo "dlygate4sd3_1_delay_ns = $&dlygate4sd3_1_delay_ns"
meas tran clkdlybuf4s15_1_i_low avg i(vclkdlybuf4s15_1) from=0.5u to=0.95u
meas tran clkdlybuf4s15_1_i_high avg i(vclkdlybuf4s15_1) from=2u to=2.45u
meas tran clkdlybuf4s15_1_t_rise trig v(in) val=$&half rise=1 targ v(m_clkdlybuf4s15_1) val=$&half cross=1
meas tran clkdlybuf4s15_1_t_fall trig v(in) val=$&half fall=1 targ v(m_clkdlybuf4s15_1) val=$&half cross=2
let clkdlybuf4s15_1_leak_na = (clkdlybuf4s15_1_i_low + clkdlybuf4s15_1_i_high) / 4 * 1e9
let clkdlybuf4s15_1_delay_ns = min(clkdlybuf4s15_1_t_rise, clkdlybuf4s15_1_t_fall) * 1e9
echo "clkdlybuf4s15_1_leak_na = $&clkdlybuf4s15_1_leak_na"
echo "clkdlybuf4s15_1_delay_ns = $&clkdlybuf4s15_1_delay_ns"
meas tran clkdlybuf4s25_1_i_low avg i(vclkdlybuf4s25_1) from=0.5u to=0.95u
meas tran clkdlybuf4s25_1_i_high avg i(vclkdlybuf4s25_1) from=2u to=2.45u
meas tran clkdlybuf4s25_1_t_rise trig v(in) val=$&half rise=1 targ v(m_clkdlybuf4s25_1) val=$&half cross=1
meas tran clkdlybuf4s25_1_t_fall trig v(in) val=$&half fall=1 targ v(m_clkdlybuf4s25_1) val=$&half cross=2
let clkdlybuf4s25_1_leak_na = (clkdlybuf4s25_1_i_low + clkdlybuf4s25_1_i_high) / 4 * 1e9
let clkdlybuf4s25_1_delay_ns = min(clkdlybuf4s25_1_t_rise, clkdlybuf4s25_1_t_fall) * 1e9
echo "clkdlybuf4s25_1_leak_na = $&clkdlybuf4s25_1_leak_na"
echo "clkdlybuf4s25_1_delay_ns = $&clkdlybuf4s25_1_delay_ns"
meas tran clkdlybuf4s50_1_i_low avg i(vclkdlybuf4s50_1) from=0.5u to=0.95u
meas tran clkdlybuf4s50_1_i_high avg i(vclkdlybuf4s50_1) from=2u to=2.45u
meas tran clkdlybuf4s50_1_t_rise trig v(in) val=$&half rise=1 targ v(m_clkdlybuf4s50_1) val=$&half cross=1
meas tran clkdlybuf4s50_1_t_fall trig v(in) val=$&half fall=1 targ v(m_clkdlybuf4s50_1) val=$&half cross=2
let clkdlybuf4s50_1_leak_na = (clkdlybuf4s50_1_i_low + clkdlybuf4s50_1_i_high) / 4 * 1e9
let clkdlybuf4s50_1_delay_ns = min(clkdlybuf4s50_1_t_rise, clkdlybuf4s50_1_t_fall) * 1e9
echo "clkdlybuf4s50_1_leak_na = $&clkdlybuf4s50_1_leak_na"
echo "clkdlybuf4s50_1_delay_ns = $&clkdlybuf4s50_1_delay_ns"
meas tran dlymetal6s2s_1_i_low avg i(vdlymetal6s2s_1) from=0.5u to=0.95u
meas tran dlymetal6s2s_1_i_high avg i(vdlymetal6s2s_1) from=2u to=2.45u
meas tran dlymetal6s2s_1_t_rise trig v(in) val=$&half rise=1 targ v(m_dlymetal6s2s_1) val=$&half cross=1
meas tran dlymetal6s2s_1_t_fall trig v(in) val=$&half fall=1 targ v(m_dlymetal6s2s_1) val=$&half cross=2
let dlymetal6s2s_1_leak_na = (dlymetal6s2s_1_i_low + dlymetal6s2s_1_i_high) / 4 * 1e9
let dlymetal6s2s_1_delay_ns = min(dlymetal6s2s_1_t_rise, dlymetal6s2s_1_t_fall) * 1e9
echo "dlymetal6s2s_1_leak_na = $&dlymetal6s2s_1_leak_na"
echo "dlymetal6s2s_1_delay_ns = $&dlymetal6s2s_1_delay_ns"
meas tran dlymetal6s4s_1_i_low avg i(vdlymetal6s4s_1) from=0.5u to=0.95u
meas tran dlymetal6s4s_1_i_high avg i(vdlymetal6s4s_1) from=2u to=2.45u
meas tran dlymetal6s4s_1_t_rise trig v(in) val=$&half rise=1 targ v(m_dlymetal6s4s_1) val=$&half cross=1
meas tran dlymetal6s4s_1_t_fall trig v(in) val=$&half fall=1 targ v(m_dlymetal6s4s_1) val=$&half cross=2
let dlymetal6s4s_1_leak_na = (dlymetal6s4s_1_i_low + dlymetal6s4s_1_i_high) / 4 * 1e9
let dlymetal6s4s_1_delay_ns = min(dlymetal6s4s_1_t_rise, dlymetal6s4s_1_t_fall) * 1e9
echo "dlymetal6s4s_1_leak_na = $&dlymetal6s4s_1_leak_na"
echo "dlymetal6s4s_1_delay_ns = $&dlymetal6s4s_1_delay_ns"
meas tran dlymetal6s6s_1_i_low avg i(vdlymetal6s6s_1) from=0.5u to=0.95u
meas tran dlymetal6s6s_1_i_high avg i(vdlymetal6s6s_1) from=2u to=2.45u
meas tran dlymetal6s6s_1_t_rise trig v(in) val=$&half rise=1 targ v(m_dlymetal6s6s_1) val=$&half cross=1
meas tran dlymetal6s6s_1_t_fall trig v(in) val=$&half fall=1 targ v(m_dlymetal6s6s_1) val=$&half cross=2
let dlymetal6s6s_1_leak_na = (dlymetal6s6s_1_i_low + dlymetal6s6s_1_i_high) / 4 * 1e9
let dlymetal6s6s_1_delay_ns = min(dlymetal6s6s_1_t_rise, dlymetal6s6s_1_t_fall) * 1e9
echo "dlymetal6s6s_1_leak_na = $&dlymetal6s6s_1_leak_na"
echo "dlymetal6s6s_1_delay_ns = $&dlymetal6s6s_1_delay_ns"
meas tran inv_1_i_low avg i(vinv_1) from=0.5u to=0.95u
meas tran inv_1_i_high avg i(vinv_1) from=2u to=2.45u
meas tran inv_1_t_rise trig v(in) val=$&half rise=1 targ v(m_inv_1) val=$&half cross=1
meas tran inv_1_t_fall trig v(in) val=$&half fall=1 targ v(m_inv_1) val=$&half cross=2
let inv_1_leak_na = (inv_1_i_low + inv_1_i_high) / 4 * 1e9
let inv_1_delay_ns = min(inv_1_t_rise, inv_1_t_fall) * 1e9
echo "inv_1_leak_na = $&inv_1_leak_na"
echo "inv_1_delay_ns = $&inv_1_delay_ns"
meas tran clkinv_1_i_low avg i(vclkinv_1) from=0.5u to=0.95u
meas tran clkinv_1_i_high avg i(vclkinv_1) from=2u to=2.45u
meas tran clkinv_1_t_rise trig v(in) val=$&half rise=1 targ v(m_clkinv_1) val=$&half cross=1
meas tran clkinv_1_t_fall trig v(in) val=$&half fall=1 targ v(m_clkinv_1) val=$&half cross=2
let clkinv_1_leak_na = (clkinv_1_i_low + clkinv_1_i_high) / 4 * 1e9
let clkinv_1_delay_ns = min(clkinv_1_t_rise, clkinv_1_t_fall) * 1e9
echo "clkinv_1_leak_na = $&clkinv_1_leak_na"
echo "clkinv_1_delay_ns = $&clkinv_1_delay_ns"
meas tran buf_1_i_low avg i(vbuf_1) from=0.5u to=0.95u
meas tran buf_1_i_high avg i(vbuf_1) from=2u to=2.45u
meas tran buf_1_t_rise trig v(in) val=$&half rise=1 targ v(m_buf_1) val=$&half cross=1
meas tran buf_1_t_fall trig v(in) val=$&half fall=1 targ v(m_buf_1) val=$&half cross=2
let buf_1_leak_na = (buf_1_i_low + buf_1_i_high) / 4 * 1e9
let buf_1_delay_ns = min(buf_1_t_rise, buf_1_t_fall) * 1e9
echo "buf_1_leak_na = $&buf_1_leak_na"
echo "buf_1_delay_ns = $&buf_1_delay_ns"
.endc
.end
