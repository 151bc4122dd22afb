v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch -- StrongARM latch with NAND SR latch} -560 -620 0 0 0.5 0.5 {}
C {devices/iopin.sym} -520 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -520 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -520 -500 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -520 -480 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -520 -460 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -520 -440 0 0 {name=p6 lab=q}
C {devices/opin.sym} -520 -420 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} -200 -420 0 0 {name=MRON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l8 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -390 0 1 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MROP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -320 -80 0 0 {name=MRMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -80 0 0 {name=l16 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -300 -110 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -50 0 1 {name=l18 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} -300 -80 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -80 0 0 {name=MRMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l20 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l22 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {reset pfets at minimum size: the reset phase lasts 1.9 us} -380 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l28 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l34 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l38 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l39 sig_type=std_logic lab=vss}
T {latch W/L 1/0.15: 0.75 ns from clk to q at 1 mV, tt} -20 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MINP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l40 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l41 sig_type=std_logic lab=midp}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MINN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l44 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l45 sig_type=std_logic lab=midn}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l47 sig_type=std_logic lab=vss}
T {pair W/L 2/0.3: small gate charge for low kickback, the loop suppresses its offset} -60 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MTAIL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 80 0 0 {name=l48 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 50 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 110 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 80 0 1 {name=l51 sig_type=std_logic lab=vss}
T {tail W/L 1/0.15: 28 nW at 256 kHz, tt} 140 120 0 0 0.25 0.25 {}
T {SR latch holds the decision through reset, q = 1 for inp above inn} 620 -460 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} 600 -400 0 0 {name=XBUFN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 -400 0 0 {name=l52 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l53 sig_type=std_logic lab=setb}
C {sky130_stdcells/buf_1.sym} 600 -240 0 0 {name=XBUFP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 -240 0 0 {name=l54 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l55 sig_type=std_logic lab=resetb}
T {buf_1 isolates outn, outp from the NAND inputs, whose load follows the held state.} 480 -160 0 0 0.25 0.25 {}
T {Without them the latch showed 1.5 mV of hysteresis.} 480 -140 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 800 -380 0 0 {name=XSET VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 -400 0 0 {name=l56 sig_type=std_logic lab=setb}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l57 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 860 -380 0 1 {name=l58 sig_type=std_logic lab=q}
C {sky130_stdcells/nand2_1.sym} 800 -260 0 0 {name=XRESET VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 -280 0 0 {name=l59 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l60 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 860 -260 0 1 {name=l61 sig_type=std_logic lab=qb}
