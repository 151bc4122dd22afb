v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch -- switched-capacitor common-mode feedback} -400 -380 0 0 0.5 0.5 {}
T {p1: refresh capacitors across output and cmc, p2: recharged to vcm and vbn} -400 -340 0 0 0.3 0.3 {}
T {in the integrating phase (p2) each output sees only the sense capacitor} -400 -320 0 0 0.3 0.3 {}
T {top plates on cmc and on rcn/rcp: the bottom plates' coupling to the substrate lands on driven nodes} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -190 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -400 -170 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -400 -130 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 -110 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -400 -90 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -400 -70 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -400 -50 0 0 {name=p11 lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CSN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l_CSN_c0 lab=cmc}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l_CSN_c1 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=CSP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l_CSP_c0 lab=cmc}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l_CSP_c1 lab=outp}
T {0.2 pF sense: output load within budget} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CRN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l_CRN_c0 lab=rcn}
C {devices/lab_pin.sym} 0 130 0 0 {name=l_CRN_c1 lab=rn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CRP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 0 {name=l_CRP_c0 lab=rcp}
C {devices/lab_pin.sym} 200 130 0 0 {name=l_CRP_c1 lab=rp}
T {0.1 pF refresh: one third of the error per cycle} 240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MANN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l_MANN_D lab=rn}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l_MANN_G lab=p1}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l_MANN_S lab=outn}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l_MANN_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MAPN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l_MAPN_S lab=outn}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l_MAPN_G lab=p1b}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l_MAPN_D lab=rn}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l_MAPN_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MBNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l_MBNN_D lab=rcn}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l_MBNN_G lab=p1}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l_MBNN_S lab=cmc}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l_MBNN_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MCNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l_MCNN_D lab=rn}
C {devices/lab_pin.sym} 980 0 0 1 {name=l_MCNN_G lab=p2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l_MCNN_S lab=vcm}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MCNN_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MCPN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l_MCPN_S lab=vcm}
C {devices/lab_pin.sym} 980 100 0 1 {name=l_MCPN_G lab=p2b}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_MCPN_D lab=rn}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l_MCPN_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MDNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l_MDNN_D lab=rcn}
C {devices/lab_pin.sym} 980 200 0 1 {name=l_MDNN_G lab=p2}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MDNN_S lab=vbn}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MDNN_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MANP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l_MANP_D lab=rp}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l_MANP_G lab=p1}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l_MANP_S lab=outp}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l_MANP_B lab=vss}
T {minimum lvt switches: injection lands on the common mode only} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MAPP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l_MAPP_S lab=outp}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l_MAPP_G lab=p1b}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l_MAPP_D lab=rp}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l_MAPP_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=MBNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l_MBNP_D lab=rcp}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l_MBNP_G lab=p1}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l_MBNP_S lab=cmc}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l_MBNP_B lab=vss}
T {cmc sits near vbn, about 0.7 V: NMOS alone} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MCNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MCNP_D lab=rp}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l_MCNP_G lab=p2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MCNP_S lab=vcm}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MCNP_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MCPP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l_MCPP_S lab=vcm}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MCPP_G lab=p2b}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l_MCPP_D lab=rp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l_MCPP_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MDNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l_MDNP_D lab=rcp}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l_MDNP_G lab=p2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MDNP_S lab=vbn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l_MDNP_B lab=vss}
