v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* bias.sch                     reference current mirror for every block
* ============================================================================} -40 -420 0 0 0.3 0.3 {}
T {long L for output resistance and matching} 60 -160 0 0 0.2 0.2 {}
T {one output a block, 10 uA each} 300 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -40 -300 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} 900 -300 0 0 {name=p2 lab=o0}
C {devices/iopin.sym} 900 -270 0 0 {name=p3 lab=o1}
C {devices/iopin.sym} 900 -240 0 0 {name=p4 lab=o2}
C {devices/iopin.sym} 900 -210 0 0 {name=p5 lab=o3}
C {devices/iopin.sym} 900 -180 0 0 {name=p6 lab=o4}
C {devices/iopin.sym} 900 -150 0 0 {name=p7 lab=o5}
C {devices/ipin.sym} -40 -270 0 0 {name=p10 lab=vrefl}
C {devices/iopin.sym} 900 -120 0 0 {name=p11 lab=nref0}
C {devices/iopin.sym} 1000 -120 0 0 {name=p12 lab=nref1}
C {devices/iopin.sym} 1100 -120 0 0 {name=p13 lab=nref2}
C {devices/iopin.sym} 1200 -120 0 0 {name=p14 lab=nref3}
C {devices/iopin.sym} 900 -90 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} 900 -60 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -80 0 0 {name=M0 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -110 0 0 {name=l0d lab=ibias}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l0g lab=ibias}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l0s lab=vss}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l0b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=M1 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l1d lab=o0}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l1g lab=ibias}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l1s lab=vss}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l1b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -80 0 0 {name=M2 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l2d lab=o1}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l2g lab=ibias}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l2s lab=vss}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l2b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -80 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l3d lab=o2}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l3g lab=ibias}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l3s lab=vss}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l3b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -80 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l4d lab=o3}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l4g lab=ibias}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l4s lab=vss}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l4b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -80 0 0 {name=M5 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l5d lab=o4}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l5g lab=ibias}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l5s lab=vss}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l5b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -80 0 0 {name=M6 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l6d lab=o5}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l6g lab=ibias}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l6s lab=vss}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l6b lab=vss}
T {trim unit reference, vrefl over res_high_po} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=MS L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=lmsd lab=pb}
C {devices/lab_pin.sym} 80 300 0 0 {name=lmsg lab=ibias}
C {devices/lab_pin.sym} 120 330 0 0 {name=lmss lab=vss}
C {devices/lab_pin.sym} 120 300 0 0 {name=lmsb lab=vss}
T {fixed share, also starts the loop} 160 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MPB L=2 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=lmpbd lab=pb}
C {devices/lab_pin.sym} 280 200 0 0 {name=lmpbg lab=pb}
C {devices/lab_pin.sym} 320 170 0 0 {name=lmpbs lab=vdda}
C {devices/lab_pin.sym} 320 200 0 0 {name=lmpbb lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=MPA L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=lmpad lab=x}
C {devices/lab_pin.sym} 480 200 0 0 {name=lmpag lab=pb}
C {devices/lab_pin.sym} 520 170 0 0 {name=lmpas lab=vdda}
C {devices/lab_pin.sym} 520 200 0 0 {name=lmpab lab=vdda}
T {half of MS into x} 560 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 200 0 0 {name=MPX L=6 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=lmpxd lab=x}
C {devices/lab_pin.sym} 680 200 0 0 {name=lmpxg lab=pd}
C {devices/lab_pin.sym} 720 170 0 0 {name=lmpxs lab=vdda}
C {devices/lab_pin.sym} 720 200 0 0 {name=lmpxb lab=vdda}
T {two copies of the reference into x} 760 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 400 0 0 {name=MA L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=lmad lab=vss}
C {devices/lab_pin.sym} 480 400 0 0 {name=lmag lab=vrefl}
C {devices/lab_pin.sym} 520 370 0 0 {name=lmas lab=x}
C {devices/lab_pin.sym} 520 400 0 0 {name=lmab lab=x}
T {twice MC, same current density} 560 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 500 0 0 {name=R3 L=375 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 530 0 0 {name=lr3a lab=x}
C {devices/lab_pin.sym} 700 470 0 0 {name=lr3b lab=q}
C {devices/lab_pin.sym} 680 500 0 0 {name=lr3c lab=vss}
T {same type as the amplifier source resistors} 740 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=MC L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=lmcd lab=d}
C {devices/lab_pin.sym} 880 400 0 0 {name=lmcg lab=vss}
C {devices/lab_pin.sym} 920 370 0 0 {name=lmcs lab=q}
C {devices/lab_pin.sym} 920 400 0 0 {name=lmcb lab=q}
T {its Vsg cancels that of MA} 960 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 500 0 0 {name=MN L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=lmnd lab=d}
C {devices/lab_pin.sym} 1080 500 0 0 {name=lmng lab=d}
C {devices/lab_pin.sym} 1120 530 0 0 {name=lmns lab=vss}
C {devices/lab_pin.sym} 1120 500 0 0 {name=lmnb lab=vss}
T {short, keeps MC saturated at ff} 1160 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 500 0 0 {name=MNO L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=lmnod lab=pd}
C {devices/lab_pin.sym} 1280 500 0 0 {name=lmnog lab=d}
C {devices/lab_pin.sym} 1320 530 0 0 {name=lmnos lab=vss}
C {devices/lab_pin.sym} 1320 500 0 0 {name=lmnob lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=MPD L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=lmpdd lab=pd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=lmpdg lab=pd}
C {devices/lab_pin.sym} 1320 170 0 0 {name=lmpds lab=vdda}
C {devices/lab_pin.sym} 1320 200 0 0 {name=lmpdb lab=vdda}
T {long, output at any nref voltage} 1360 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MO0 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=lmo0d lab=nref0}
C {devices/lab_pin.sym} 1480 200 0 0 {name=lmo0g lab=pd}
C {devices/lab_pin.sym} 1520 170 0 0 {name=lmo0s lab=vdda}
C {devices/lab_pin.sym} 1520 200 0 0 {name=lmo0b lab=vdda}
T {one channel} 1560 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 200 0 0 {name=MO1 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 0 {name=lmo1d lab=nref1}
C {devices/lab_pin.sym} 1680 200 0 0 {name=lmo1g lab=pd}
C {devices/lab_pin.sym} 1720 170 0 0 {name=lmo1s lab=vdda}
C {devices/lab_pin.sym} 1720 200 0 0 {name=lmo1b lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 200 0 0 {name=MO2 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 0 {name=lmo2d lab=nref2}
C {devices/lab_pin.sym} 1880 200 0 0 {name=lmo2g lab=pd}
C {devices/lab_pin.sym} 1920 170 0 0 {name=lmo2s lab=vdda}
C {devices/lab_pin.sym} 1920 200 0 0 {name=lmo2b lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 200 0 0 {name=MO3 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=lmo3d lab=nref3}
C {devices/lab_pin.sym} 2080 200 0 0 {name=lmo3g lab=pd}
C {devices/lab_pin.sym} 2120 170 0 0 {name=lmo3s lab=vdda}
C {devices/lab_pin.sym} 2120 200 0 0 {name=lmo3b lab=vdda}
