v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch -- non-overlapping two-phase clock, kit cells} -440 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -620 0 0 {name=p4 lab=y}
C {devices/opin.sym} -400 -600 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -400 -580 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} -400 -560 0 0 {name=p7 lab=p1d}
C {devices/opin.sym} -400 -540 0 0 {name=p8 lab=p1db}
C {devices/opin.sym} -400 -520 0 0 {name=p9 lab=p2}
C {devices/opin.sym} -400 -500 0 0 {name=p10 lab=p2b}
C {devices/opin.sym} -400 -480 0 0 {name=p11 lab=p2d}
C {devices/opin.sym} -400 -460 0 0 {name=p12 lab=p2db}
C {devices/opin.sym} -400 -440 0 0 {name=p13 lab=dp}
C {devices/opin.sym} -400 -420 0 0 {name=p14 lab=dpb}
C {devices/opin.sym} -400 -400 0 0 {name=p15 lab=dn}
C {devices/opin.sym} -400 -380 0 0 {name=p16 lab=dnb}
C {sky130_stdcells/inv_1.sym} -200 -200 0 0 {name=xclkb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -240 -200 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -160 -200 0 1 {name=l18 sig_type=std_logic lab=clkb}
T {phase 1} -20 -310 0 0 0.35 0.35 {}
C {sky130_stdcells/nor2_1.sym} 0 -200 0 0 {name=xnor1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -220 0 0 {name=l19 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l20 sig_type=std_logic lab=back2}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l21 sig_type=std_logic lab=a1}
C {sky130_stdcells/inv_2.sym} 160 -200 0 0 {name=xp1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 -200 0 0 {name=l22 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l23 sig_type=std_logic lab=p1b}
C {sky130_stdcells/inv_2.sym} 280 -200 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -200 0 0 {name=l24 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l25 sig_type=std_logic lab=p1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 -200 0 0 {name=xslow1_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -200 0 0 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l27 sig_type=std_logic lab=slow1_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 520 -200 0 0 {name=xslow1_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 -200 0 0 {name=l28 sig_type=std_logic lab=slow1_1}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l29 sig_type=std_logic lab=slow1_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 640 -200 0 0 {name=xslow1_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 -200 0 0 {name=l30 sig_type=std_logic lab=slow1_2}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l31 sig_type=std_logic lab=e1}
C {sky130_stdcells/inv_2.sym} 760 -200 0 0 {name=xp1db VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 -200 0 0 {name=l32 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l33 sig_type=std_logic lab=p1db}
C {sky130_stdcells/inv_2.sym} 880 -200 0 0 {name=xp1d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 -200 0 0 {name=l34 sig_type=std_logic lab=p1db}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l35 sig_type=std_logic lab=p1d}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 160 -120 0 0 {name=xgap1_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 -120 0 0 {name=l36 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l37 sig_type=std_logic lab=gap1_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 280 -120 0 0 {name=xgap1_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -120 0 0 {name=l38 sig_type=std_logic lab=gap1_1}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l39 sig_type=std_logic lab=gap1_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 -120 0 0 {name=xgap1_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -120 0 0 {name=l40 sig_type=std_logic lab=gap1_2}
C {devices/lab_pin.sym} 440 -120 0 1 {name=l41 sig_type=std_logic lab=gap1_3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 520 -120 0 0 {name=xgap1_4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 -120 0 0 {name=l42 sig_type=std_logic lab=gap1_3}
C {devices/lab_pin.sym} 560 -120 0 1 {name=l43 sig_type=std_logic lab=gap1_4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 640 -120 0 0 {name=xgap1_5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 -120 0 0 {name=l44 sig_type=std_logic lab=gap1_4}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l45 sig_type=std_logic lab=gap1_5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 760 -120 0 0 {name=xgap1_6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 -120 0 0 {name=l46 sig_type=std_logic lab=gap1_5}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l47 sig_type=std_logic lab=gap1_6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 880 -120 0 0 {name=xgap1_7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 -120 0 0 {name=l48 sig_type=std_logic lab=gap1_6}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l49 sig_type=std_logic lab=gap1_7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 -120 0 0 {name=xgap1_8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 -120 0 0 {name=l49a sig_type=std_logic lab=gap1_7}
C {devices/lab_pin.sym} 1040 -120 0 1 {name=l49b sig_type=std_logic lab=back1}
T {phase 2} -20 90 0 0 0.35 0.35 {}
C {sky130_stdcells/nor2_1.sym} 0 200 0 0 {name=xnor2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 180 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -60 220 0 0 {name=l51 sig_type=std_logic lab=back1}
C {devices/lab_pin.sym} 60 200 0 1 {name=l52 sig_type=std_logic lab=a2}
C {sky130_stdcells/inv_2.sym} 160 200 0 0 {name=xp2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 200 0 0 {name=l53 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 200 200 0 1 {name=l54 sig_type=std_logic lab=p2b}
C {sky130_stdcells/inv_2.sym} 280 200 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 200 0 0 {name=l55 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 320 200 0 1 {name=l56 sig_type=std_logic lab=p2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 200 0 0 {name=xslow2_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 200 0 0 {name=l57 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 440 200 0 1 {name=l58 sig_type=std_logic lab=slow2_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 520 200 0 0 {name=xslow2_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 200 0 0 {name=l59 sig_type=std_logic lab=slow2_1}
C {devices/lab_pin.sym} 560 200 0 1 {name=l60 sig_type=std_logic lab=slow2_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 640 200 0 0 {name=xslow2_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 200 0 0 {name=l61 sig_type=std_logic lab=slow2_2}
C {devices/lab_pin.sym} 680 200 0 1 {name=l62 sig_type=std_logic lab=e2}
C {sky130_stdcells/inv_2.sym} 760 200 0 0 {name=xp2db VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 200 0 0 {name=l63 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 800 200 0 1 {name=l64 sig_type=std_logic lab=p2db}
C {sky130_stdcells/inv_2.sym} 880 200 0 0 {name=xp2d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 200 0 0 {name=l65 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 920 200 0 1 {name=l66 sig_type=std_logic lab=p2d}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 160 280 0 0 {name=xgap2_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 280 0 0 {name=l67 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 200 280 0 1 {name=l68 sig_type=std_logic lab=gap2_1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 280 280 0 0 {name=xgap2_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 280 0 0 {name=l69 sig_type=std_logic lab=gap2_1}
C {devices/lab_pin.sym} 320 280 0 1 {name=l70 sig_type=std_logic lab=gap2_2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 280 0 0 {name=xgap2_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 280 0 0 {name=l71 sig_type=std_logic lab=gap2_2}
C {devices/lab_pin.sym} 440 280 0 1 {name=l72 sig_type=std_logic lab=gap2_3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 520 280 0 0 {name=xgap2_4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 280 0 0 {name=l73 sig_type=std_logic lab=gap2_3}
C {devices/lab_pin.sym} 560 280 0 1 {name=l74 sig_type=std_logic lab=gap2_4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 640 280 0 0 {name=xgap2_5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 600 280 0 0 {name=l75 sig_type=std_logic lab=gap2_4}
C {devices/lab_pin.sym} 680 280 0 1 {name=l76 sig_type=std_logic lab=gap2_5}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 760 280 0 0 {name=xgap2_6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 280 0 0 {name=l77 sig_type=std_logic lab=gap2_5}
C {devices/lab_pin.sym} 800 280 0 1 {name=l78 sig_type=std_logic lab=gap2_6}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 880 280 0 0 {name=xgap2_7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 280 0 0 {name=l79 sig_type=std_logic lab=gap2_6}
C {devices/lab_pin.sym} 920 280 0 1 {name=l80 sig_type=std_logic lab=gap2_7}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 280 0 0 {name=xgap2_8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 280 0 0 {name=l80a sig_type=std_logic lab=gap2_7}
C {devices/lab_pin.sym} 1040 280 0 1 {name=l80b sig_type=std_logic lab=back2}
T {inv_2 drivers: 60 fF of tgate gates and wire on every phase net} 120 -300 0 0 0.25 0.25 {}
T {3 clkdlybuf4s50_1: p1d, p2d fall after p1, p2; the dlygate family leaks 0.9 uA a cell at ss, 125 C} 400 -260 0 0 0.25 0.25 {}
T {8 clkdlybuf4s50_1 after the delayed phase: 2.4 ns gap at ff_hot} 160 -70 0 0 0.25 0.25 {}
T {The gap chains start at the loaded p1d and p2d nets to include their edges.} 160 -50 0 0 0.25 0.25 {}
T {DAC select} -20 390 0 0 0.35 0.35 {}
C {sky130_stdcells/inv_1.sym} 0 440 0 0 {name=xyb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 440 0 0 {name=l81 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 40 440 0 1 {name=l82 sig_type=std_logic lab=yb}
C {sky130_stdcells/nand2_2.sym} 180 500 0 0 {name=xdpb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 480 0 0 {name=l83 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 120 520 0 0 {name=l84 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 240 500 0 1 {name=l85 sig_type=std_logic lab=dpb}
C {sky130_stdcells/inv_2.sym} 340 500 0 0 {name=xdp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 300 500 0 0 {name=l86 sig_type=std_logic lab=dpb}
C {devices/lab_pin.sym} 380 500 0 1 {name=l87 sig_type=std_logic lab=dp}
C {sky130_stdcells/nand2_2.sym} 180 600 0 0 {name=xdnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 580 0 0 {name=l88 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 120 620 0 0 {name=l89 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 240 600 0 1 {name=l90 sig_type=std_logic lab=dnb}
C {sky130_stdcells/inv_2.sym} 340 600 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 300 600 0 0 {name=l91 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 380 600 0 1 {name=l92 sig_type=std_logic lab=dn}
T {nand2_2: dp, dn fall with p2d (nand2_1 lagged by 0.5 ns at ss_cold)} 100 650 0 0 0.25 0.25 {}
T {y settles during phase 1, while e2 is low} 100 670 0 0 0.25 0.25 {}
