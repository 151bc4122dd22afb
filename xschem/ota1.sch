v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch -- folded-cascode first OTA} -400 -380 0 0 0.5 0.5 {}
T {inp drives the outn branch, so a rising inp raises outp} -400 -340 0 0 0.3 0.3 {}
T {well of the input pair tied to its source to keep headroom at vcmi 0.55 V} -400 -320 0 0 0.3 0.3 {}
T {every source and sink is made of bias units, so the branch currents follow the bias at every corner} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -190 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -170 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -130 0 0 {name=p7 lab=cmc}
C {devices/ipin.sym} -400 -110 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 -90 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -400 -70 0 0 {name=p10 lab=vbnc}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT1 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l_MT1_S lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l_MT1_G lab=vbp}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l_MT1_D lab=t1}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l_MT1_B lab=vdd}
T {10 vbp units, 5 uA tail} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MT2 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l_MT2_S lab=t1}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l_MT2_G lab=vbpc}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l_MT2_D lab=tail}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l_MT2_B lab=vdd}
T {vbpc cascode, 10 units} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP2 L=2 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l_MP2_S lab=tail}
C {devices/lab_pin.sym} -20 -60 0 1 {name=l_MP2_G lab=inn}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MP2_D lab=fp}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_MP2_B lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP1 L=2 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l_MP1_S lab=tail}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l_MP1_G lab=inp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_MP1_D lab=fn}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l_MP1_B lab=tail}
T {lvt W/L 5/2, 24 fingers: gm/Id 17 at 2.5 uA, so that the sources and sinks add little noise beside the pair, and 240 um2 for flicker} 260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MS2a L=2 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l_MS2a_S lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l_MS2a_G lab=vbp}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l_MS2a_D lab=sp1}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l_MS2a_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MS2b L=2 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l_MS2b_S lab=sp1}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l_MS2b_G lab=vbp}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l_MS2b_D lab=sp2}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l_MS2b_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MS2c L=2 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l_MS2c_S lab=sp2}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l_MS2c_G lab=vbp}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l_MS2c_D lab=sp}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l_MS2c_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MS1a L=2 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l_MS1a_S lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l_MS1a_G lab=vbp}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l_MS1a_D lab=sn1}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l_MS1a_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MS1b L=2 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l_MS1b_S lab=sn1}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l_MS1b_G lab=vbp}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l_MS1b_D lab=sn2}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l_MS1b_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MS1c L=2 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l_MS1c_S lab=sn2}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l_MS1c_G lab=vbp}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l_MS1c_D lab=sn}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l_MS1c_B lab=vdd}
T {three 2/2 vbp units in series, 18 in parallel: six units, 3 uA, tracking the unit at every corner with 216 um2 of gate for flicker} 1260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MQ2 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l_MQ2_S lab=sp}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l_MQ2_G lab=vbpc}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l_MQ2_D lab=outp}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l_MQ2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MQ1 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l_MQ1_S lab=sn}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l_MQ1_G lab=vbpc}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l_MQ1_D lab=outn}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l_MQ1_B lab=vdd}
T {vbpc cascode, 6 units, 3 uA} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MC2 L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l_MC2_D lab=outp}
C {devices/lab_pin.sym} 980 60 0 1 {name=l_MC2_G lab=vbnc}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l_MC2_S lab=fp}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l_MC2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MC1 L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MC1_D lab=outn}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l_MC1_G lab=vbnc}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l_MC1_S lab=fn}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l_MC1_B lab=vss}
T {W/L 2/2 per finger: unit ratio at twice L, gain at 125 C} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN2 L=10 W=66 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l_MN2_D lab=fp}
C {devices/lab_pin.sym} 980 200 0 1 {name=l_MN2_G lab=cmc}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MN2_S lab=dp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MN2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN1 L=10 W=66 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l_MN1_D lab=fn}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l_MN1_G lab=cmc}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MN1_S lab=dn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l_MN1_B lab=vss}
T {11 vbn units of 6/10, 5.5 uA: 1.1 times the tail, so that a fully steered branch keeps 0.5 uA} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 330 0 0 {name=RN2 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l_RN2_P lab=dp}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_RN2_M lab=vss}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l_RN2_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 330 0 0 {name=RN1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l_RN1_P lab=dn}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l_RN1_M lab=vss}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l_RN1_B lab=vss}
T {12 um of 0.35 um poly, 12 kohm, 11 vbn unit resistors in parallel: gm R of 1.2 halves the sinks' noise current and divides their flicker by 5, while the 65 mV drop (90 mV at 125 C) leaves the low output's cascode its swing} 1260 320 0 0 0.2 0.2 {}
