v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2.sch -- folded-cascode second OTA} -400 -380 0 0 0.5 0.5 {}
T {inp drives the outn branch, so a rising inp raises outp} -400 -340 0 0 0.3 0.3 {}
T {bias unit sizes throughout, since the first integrator gain divides ota2 noise and offset} -400 -320 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT1 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l_MT1_S lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l_MT1_G lab=vbp}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l_MT1_D lab=t1}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l_MT1_B lab=vdd}
T {2 vbp units, 1 uA tail} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MT2 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l_MT2_S lab=t1}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l_MT2_G lab=vbpc}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l_MT2_D lab=tail}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l_MT2_B lab=vdd}
T {vbpc cascode, 2 units} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MP2 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l_MP2_S lab=tail}
C {devices/lab_pin.sym} -20 -60 0 1 {name=l_MP2_G lab=inn}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MP2_D lab=fp}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_MP2_B lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=MP1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l_MP1_S lab=tail}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l_MP1_G lab=inp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_MP1_D lab=fn}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l_MP1_B lab=tail}
T {lvt W/L 5/1: weak inversion at 0.5 uA, small gate load} 260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MS2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l_MS2_S lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l_MS2_G lab=vbp}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l_MS2_D lab=sp}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l_MS2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MS1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l_MS1_S lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l_MS1_G lab=vbp}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l_MS1_D lab=sn}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l_MS1_B lab=vdd}
T {one vbp unit, 0.5 uA} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MQ2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l_MQ2_S lab=sp}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l_MQ2_G lab=vbpc}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l_MQ2_D lab=outp}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l_MQ2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MQ1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l_MQ1_S lab=sn}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l_MQ1_G lab=vbpc}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l_MQ1_D lab=outn}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l_MQ1_B lab=vdd}
T {one vbpc unit} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MC2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l_MC2_D lab=outp}
C {devices/lab_pin.sym} 980 60 0 1 {name=l_MC2_G lab=vbnc}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l_MC2_S lab=fp}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l_MC2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MC1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MC1_D lab=outn}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l_MC1_G lab=vbnc}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l_MC1_S lab=fn}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l_MC1_B lab=vss}
T {one vbnc unit} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN2 L=10 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l_MN2_D lab=fp}
C {devices/lab_pin.sym} 980 200 0 1 {name=l_MN2_G lab=cmc}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MN2_S lab=dp}
C {sky130_fd_pr/res_high_po.sym} 1020 330 0 0 {name=RN2 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l_RN2_P lab=dp}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_RN2_M lab=vss}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l_RN2_B lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MN2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN1 L=10 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l_MN1_D lab=fn}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l_MN1_G lab=cmc}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MN1_S lab=dn}
C {sky130_fd_pr/res_high_po.sym} 1220 330 0 0 {name=RN1 W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l_RN1_P lab=dn}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l_RN1_M lab=vss}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l_RN1_B lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l_MN1_B lab=vss}
T {2 vbn units of 6/10 over their unit resistors (66 um of 0.35 um poly), 1 uA} 1260 180 0 0 0.2 0.2 {}
