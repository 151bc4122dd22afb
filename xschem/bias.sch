v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch -- constant-gm bias with start-up} -440 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -640 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 -620 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} -400 -600 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} -400 -580 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 -560 0 0 {name=p7 lab=vcmi}
T {core} -340 -440 0 0 0.35 0.35 {}
T {I = n UT ln(K) / R sets the gm of every OTA unit: 0.72 x at ss_cold, 1.4 x at ff_hot} -340 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -360 0 0 {name=MP1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l1 lab=ngate}
C {devices/lab_pin.sym} -320 -360 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -280 -390 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -280 -360 0 1 {name=l4 lab=vdd}
T {W/L 2/2: vbp unit, mirrors MP2 into MN1} -190 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MP2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l8 lab=vdd}
T {W/L 2/2: diode, equal to the OTA source unit} -190 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -40 0 0 {name=MN1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l9 lab=ngate}
C {devices/lab_pin.sym} -320 -40 0 0 {name=l10 lab=ngate}
C {devices/lab_pin.sym} -280 -10 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -280 -40 0 1 {name=l12 lab=vss}
T {W/L 8/2: weak inversion, gm/Id 23 at tt} -190 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=MN2a L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 90 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} -320 120 0 0 {name=l14 lab=ngate}
C {devices/lab_pin.sym} -280 150 0 1 {name=l15 lab=nres}
C {devices/lab_pin.sym} -280 120 0 1 {name=l16 lab=vss}
T {K = 4 copies of MN1, one mismatch draw each} -190 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 280 0 0 {name=MN2b L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 250 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} -320 280 0 0 {name=l18 lab=ngate}
C {devices/lab_pin.sym} -280 310 0 1 {name=l19 lab=nres}
C {devices/lab_pin.sym} -280 280 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 440 0 0 {name=MN2c L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 410 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} -320 440 0 0 {name=l22 lab=ngate}
C {devices/lab_pin.sym} -280 470 0 1 {name=l23 lab=nres}
C {devices/lab_pin.sym} -280 440 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 600 0 0 {name=MN2d L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 570 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} -320 600 0 0 {name=l26 lab=ngate}
C {devices/lab_pin.sym} -280 630 0 1 {name=l27 lab=nres}
C {devices/lab_pin.sym} -280 600 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 800 0 0 {name=R1a W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 770 0 1 {name=l29 lab=nres}
C {devices/lab_pin.sym} -300 830 0 1 {name=l30 lab=nr1}
C {devices/lab_pin.sym} -320 800 0 0 {name=l31 lab=vss}
T {2 x 46 um of 0.35 um poly, 93 kohm: 0.52 uA at tt} -210 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 920 0 0 {name=R1b W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 890 0 1 {name=l32 lab=nr1}
C {devices/lab_pin.sym} -300 950 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -320 920 0 0 {name=l34 lab=vss}
T {start-up} 460 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l35 lab=start}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l38 lab=vdd}
T {W/L 0.42/20: weak pull-up, 40 nA at tt once vbn is up} 610 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l39 lab=start}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l42 lab=vss}
T {W/L 2/1: holds start low once vbn is up} 610 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l44 lab=start}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l45 lab=ngate}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l46 lab=vss}
T {W/L 1/1: pulls vbp down and ngate up while start is high} 610 -30 0 0 0.25 0.25 {}
T {vbn} 1260 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=MP3 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1280 -360 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 1320 -390 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1320 -360 0 1 {name=l50 lab=vdd}
T {W/L 4 x 2/2: four vbp units, 2 uA, so that vbn charges the OTA sinks on cmc in reset within a few us} 1410 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MN3 L=10 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l53 lab=nd3}
C {sky130_fd_pr/res_high_po.sym} 1320 -80 0 0 {name=R3 W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l_R3_P lab=nd3}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l_R3_M lab=vss}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l_R3_B lab=vss}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l54 lab=vss}
T {W/L 4 x 6/10: diode, four OTA sink units, each with its 132 kohm unit resistor (33 um of 0.35 um poly for four), so that every sink on vbn is degenerated alike} 1410 -190 0 0 0.25 0.25 {}
T {vbnc} 2060 -440 0 0 0.35 0.35 {}
T {Both triode drops rise with absolute temperature, as the saturation voltage of the OTA devices does} 2060 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -360 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l55 lab=vbnc}
C {devices/lab_pin.sym} 2080 -360 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2120 -360 0 1 {name=l58 lab=vdd}
T {W/L 2/4: 0.25 uA} 2210 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l59 lab=vbnc}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l60 lab=vbnc}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l61 lab=nc1}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l62 lab=vss}
T {W/L 1/1: replica of the OTA cascode} 2210 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=MN5a L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l63 lab=nc1}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l64 lab=vbnc}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l65 lab=nc2}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=l66 lab=vss}
T {2 x W/L 0.42/5 in triode over 264 um of poly at 0.25 uA: the drop of the sinks' resistors plus 0.2 V across the sinks} 2210 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=MN5b L=5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l67 lab=nc2}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l68 lab=vbnc}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l69 lab=nc3}
C {sky130_fd_pr/res_high_po.sym} 2120 240 0 0 {name=R5 W=0.35 L=264 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l_R5_P lab=nc3}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l_R5_M lab=vss}
C {devices/lab_pin.sym} 2100 240 0 0 {name=l_R5_B lab=vss}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l70 lab=vss}
T {vbpc} 2860 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -360 0 0 {name=MP6 L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l71 lab=pc1}
C {devices/lab_pin.sym} 2880 -360 0 0 {name=l72 lab=vbpc}
C {devices/lab_pin.sym} 2920 -390 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2920 -360 0 1 {name=l74 lab=vdd}
T {W/L 0.42/6 in triode: 0.18 V across the OTA sources at tt, 0.24 V at 125 C} 3010 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MP5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -170 0 1 {name=l75 lab=vbpc}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l76 lab=vbpc}
C {devices/lab_pin.sym} 2920 -230 0 1 {name=l77 lab=pc1}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l78 lab=vdd}
T {W/L 2/1: replica of the OTA cascode} 3010 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -40 0 0 {name=MN6 L=10 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l79 lab=vbpc}
C {devices/lab_pin.sym} 2880 -40 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 2920 -10 0 1 {name=l81 lab=nd6}
C {sky130_fd_pr/res_high_po.sym} 2920 80 0 0 {name=R6 W=0.35 L=264 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2920 50 0 1 {name=l_R6_P lab=nd6}
C {devices/lab_pin.sym} 2920 110 0 1 {name=l_R6_M lab=vss}
C {devices/lab_pin.sym} 2900 80 0 0 {name=l_R6_B lab=vss}
C {devices/lab_pin.sym} 2920 -40 0 1 {name=l82 lab=vss}
T {W/L 3/10 over 264 um of poly: half a sink unit, 0.25 uA from vbn} 3010 -30 0 0 0.25 0.25 {}
T {vcmi} 3660 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -360 0 0 {name=MP7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l83 lab=nref}
C {devices/lab_pin.sym} 3680 -360 0 0 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 3720 -390 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3720 -360 0 1 {name=l86 lab=vdd}
T {W/L 2/4: 0.25 uA into the vcmi reference} 3810 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -200 0 0 {name=R2a W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -230 0 1 {name=l87 lab=nv0}
C {devices/lab_pin.sym} 3700 -170 0 1 {name=l88 lab=nv1}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=l89 lab=vss}
T {4 x 190 um of 0.35 um poly: 0.19 V drop, rises with temperature} 3790 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -80 0 0 {name=R2b W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -110 0 1 {name=l90 lab=nv1}
C {devices/lab_pin.sym} 3700 -50 0 1 {name=l91 lab=nv2}
C {devices/lab_pin.sym} 3680 -80 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 40 0 0 {name=R2c W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 10 0 1 {name=l93 lab=nv2}
C {devices/lab_pin.sym} 3700 70 0 1 {name=l94 lab=nv3}
C {devices/lab_pin.sym} 3680 40 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 160 0 0 {name=R2d W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 130 0 1 {name=l96 lab=nv3}
C {devices/lab_pin.sym} 3700 190 0 1 {name=l97 lab=nv4}
C {devices/lab_pin.sym} 3680 160 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 320 0 0 {name=MN7 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 290 0 1 {name=l99 lab=nv4}
C {devices/lab_pin.sym} 3680 320 0 0 {name=l100 lab=nv4}
C {devices/lab_pin.sym} 3720 350 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3720 320 0 1 {name=l102 lab=vss}
T {W/L 10/1 lvt: its falling Vgs cancels that rise} 3810 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -360 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -390 0 1 {name=l103 lab=vcmi}
C {devices/lab_pin.sym} 4200 -330 0 1 {name=l104 lab=vss}
T {50 x 50 um MIM, 5 pF: holds vcmi while the top plates switch} 4290 -350 0 0 0.25 0.25 {}
T {vcmi buffer} 4660 -440 0 0 0.35 0.35 {}
T {MF2 copies nv0 onto vcmi at the current density of MF1, so vcmi keeps its level and temperature law while its source resistance falls from 0.9 Mohm to 1/gm at 1 uA} 4660 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 -360 0 0 {name=MF1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4720 -390 0 1 {name=l105 lab=nref}
C {devices/lab_pin.sym} 4680 -360 0 0 {name=l106 lab=nref}
C {devices/lab_pin.sym} 4720 -330 0 1 {name=l107 lab=nv0}
C {devices/lab_pin.sym} 4720 -360 0 1 {name=l108 lab=vss}
T {W/L 1/2 lvt: diode that lifts the reference by one Vgs at 0.25 uA, lvt to leave MP7 headroom at ss_cold} 4810 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 -200 0 0 {name=MF2 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4720 -230 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 4680 -200 0 0 {name=l110 lab=nref}
C {devices/lab_pin.sym} 4720 -170 0 1 {name=l111 lab=vcmi}
C {devices/lab_pin.sym} 4720 -200 0 1 {name=l112 lab=vss}
T {W/L 4 x 1/2 lvt: follower, four MF1 at 1 uA with the source voltage of MF1, so the two Vgs cancel} 4810 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -40 0 0 {name=MN8 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -70 0 1 {name=l113 lab=vcmi}
C {devices/lab_pin.sym} 4680 -40 0 0 {name=l114 lab=ngate}
C {devices/lab_pin.sym} 4720 -10 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 4720 -40 0 1 {name=l116 lab=vss}
T {W/L 2 x 8/2: two copies of MN1, the follower's 1 uA} 4810 -30 0 0 0.25 0.25 {}
