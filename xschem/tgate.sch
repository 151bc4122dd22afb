v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch -- transmission-gate switch} -240 -320 0 0 0.5 0.5 {}
T {lvt on both sides: at ss_cold a standard-Vt pair is 300 kohm at 0.9 V, lvt is 10 kohm} -240 -270 0 0 0.3 0.3 {}
T {10 kohm at mid-rail, ss_cold: 2 pF settles in 20 ns} 60 -40 0 0 0.25 0.25 {}
T {lvt minimum L, twice W to match NMOS drive} 60 120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=enb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
