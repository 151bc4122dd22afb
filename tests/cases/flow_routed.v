module dsm_ctrl (clk,
    dout,
    int_rst,
    int_rstb,
    rst_n,
    valid,
    y);
 input clk;
 output dout;
 output int_rst;
 output int_rstb;
 input rst_n;
 output valid;
 input y;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire [0:0] release_sync;
 wire [5:0] settle_count;

 sky130_fd_sc_hd__clkinv_1 _15_ (.A(int_rstb),
    .Y(int_rst));
 sky130_fd_sc_hd__clkinv_1 _16_ (.A(settle_count[5]),
    .Y(_07_));
 sky130_fd_sc_hd__clkinv_1 _17_ (.A(valid),
    .Y(_08_));
 sky130_fd_sc_hd__nand2_1 _18_ (.A(int_rstb),
    .B(_08_),
    .Y(_09_));
 sky130_fd_sc_hd__and4b_1 _19_ (.A_N(valid),
    .B(settle_count[1]),
    .C(int_rstb),
    .D(settle_count[0]),
    .X(_10_));
 sky130_fd_sc_hd__and3_1 _20_ (.A(settle_count[2]),
    .B(settle_count[3]),
    .C(_10_),
    .X(_11_));
 sky130_fd_sc_hd__a21oi_1 _21_ (.A1(settle_count[2]),
    .A2(_10_),
    .B1(settle_count[3]),
    .Y(_12_));
 sky130_fd_sc_hd__nor2_1 _22_ (.A(_11_),
    .B(_12_),
    .Y(_00_));
 sky130_fd_sc_hd__xor2_1 _23_ (.A(settle_count[2]),
    .B(_10_),
    .X(_01_));
 sky130_fd_sc_hd__a31oi_1 _24_ (.A1(settle_count[0]),
    .A2(int_rstb),
    .A3(_08_),
    .B1(settle_count[1]),
    .Y(_13_));
 sky130_fd_sc_hd__nor2_1 _25_ (.A(_10_),
    .B(_13_),
    .Y(_02_));
 sky130_fd_sc_hd__xnor2_1 _26_ (.A(settle_count[0]),
    .B(_09_),
    .Y(_03_));
 sky130_fd_sc_hd__nand4_1 _27_ (.A(settle_count[2]),
    .B(settle_count[3]),
    .C(settle_count[4]),
    .D(_10_),
    .Y(_14_));
 sky130_fd_sc_hd__xnor2_1 _28_ (.A(settle_count[5]),
    .B(_14_),
    .Y(_04_));
 sky130_fd_sc_hd__o21ai_0 _29_ (.A1(_07_),
    .A2(_14_),
    .B1(_08_),
    .Y(_05_));
 sky130_fd_sc_hd__xor2_1 _30_ (.A(settle_count[4]),
    .B(_11_),
    .X(_06_));
 sky130_fd_sc_hd__dfrtp_1 _31_ (.D(_03_),
    .Q(settle_count[0]),
    .RESET_B(rst_n),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _32_ (.D(_02_),
    .Q(settle_count[1]),
    .RESET_B(rst_n),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _33_ (.D(_01_),
    .Q(settle_count[2]),
    .RESET_B(rst_n),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _34_ (.D(_00_),
    .Q(settle_count[3]),
    .RESET_B(rst_n),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _35_ (.D(_06_),
    .Q(settle_count[4]),
    .RESET_B(rst_n),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _36_ (.D(_04_),
    .Q(settle_count[5]),
    .RESET_B(rst_n),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _37_ (.D(_05_),
    .Q(valid),
    .RESET_B(rst_n),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 _38_ (.D(y),
    .Q(dout),
    .RESET_B(rst_n),
    .CLK_N(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _39_ (.D(rst_n),
    .Q(release_sync[0]),
    .RESET_B(rst_n),
    .CLK(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 _40_ (.D(release_sync[0]),
    .Q(int_rstb),
    .RESET_B(rst_n),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
endmodule
