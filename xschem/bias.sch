v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* bias.sch                     reference current mirror for every block
* ============================================================================} -240 -520 0 0 0.3 0.3 {}
T {long L for output resistance and matching} 0 400 0 0 0.2 0.2 {}
T {10 uA to the buffer and comparator, 1.85 uA to each amplifier diode} 300 400 0 0 0.2 0.2 {}
T {trim unit reference, vrefl over res_high_po} 900 -420 0 0 0.25 0.25 {}
T {fixed share, also starts the loop} 970 290 0 0 0.15 0.15 {}
T {half of MS into x} 1150 -160 0 0 0.15 0.15 {}
T {two copies of the reference into x} 1330 -160 0 0 0.15 0.15 {}
T {twice MC, same current density} 1230 80 0 0 0.15 0.15 {}
T {same type as the amplifier source resistors} 1470 80 0 0 0.15 0.15 {}
T {its Vsg cancels that of MA} 1670 140 0 0 0.15 0.15 {}
T {short, keeps MC saturated at ff} 1670 290 0 0 0.15 0.15 {}
T {long, output at any nref voltage} 1850 -160 0 0 0.15 0.15 {}
T {one channel} 2030 -160 0 0 0.15 0.15 {}
T {class-AB replica stacks, shared by the four amplifiers} 2560 -420 0 0 0.25 0.25 {}
T {replica of one M7 unit} 2670 -160 0 0 0.15 0.15 {}
T {replica of MAP, well on rp} 2670 -20 0 0 0.15 0.15 {}
T {1 uA from ibias} 2670 290 0 0 0.15 0.15 {}
T {1.2 uA, half of MPB} 2870 -160 0 0 0.15 0.15 {}
T {replica of MAN} 2870 140 0 0 0.15 0.15 {}
T {replica of one M6 unit} 2870 290 0 0 0.15 0.15 {}
N 960 -230 960 -300 {lab=vdda}
N 960 -200 960 -300 {lab=vdda}
N 1140 -230 1140 -300 {lab=vdda}
N 1140 -200 1140 -300 {lab=vdda}
N 1320 -230 1320 -300 {lab=vdda}
N 1320 -200 1320 -300 {lab=vdda}
N 1840 -230 1840 -300 {lab=vdda}
N 1840 -200 1840 -300 {lab=vdda}
N 2020 -230 2020 -300 {lab=vdda}
N 2020 -200 2020 -300 {lab=vdda}
N 2180 -230 2180 -300 {lab=vdda}
N 2180 -200 2180 -300 {lab=vdda}
N 2340 -230 2340 -300 {lab=vdda}
N 2340 -200 2340 -300 {lab=vdda}
N 2500 -230 2500 -300 {lab=vdda}
N 2500 -200 2500 -300 {lab=vdda}
N -200 -300 960 -300 {lab=vdda}
N 960 -300 1140 -300 {lab=vdda}
N 1140 -300 1320 -300 {lab=vdda}
N 1320 -300 1840 -300 {lab=vdda}
N 1840 -300 2020 -300 {lab=vdda}
N 2020 -300 2180 -300 {lab=vdda}
N 2180 -300 2340 -300 {lab=vdda}
N 2340 -300 2500 -300 {lab=vdda}
N 20 280 20 360 {lab=vss}
N 20 250 20 360 {lab=vss}
N 140 280 140 360 {lab=vss}
N 140 250 140 360 {lab=vss}
N 260 280 260 360 {lab=vss}
N 260 250 260 360 {lab=vss}
N 380 280 380 360 {lab=vss}
N 380 250 380 360 {lab=vss}
N 500 280 500 360 {lab=vss}
N 500 250 500 360 {lab=vss}
N 620 280 620 360 {lab=vss}
N 620 250 620 360 {lab=vss}
N 740 280 740 360 {lab=vss}
N 740 250 740 360 {lab=vss}
N 960 280 960 360 {lab=vss}
N 960 250 960 360 {lab=vss}
N 1220 70 1220 360 {lab=vss}
N 1460 40 1460 360 {lab=vss}
N 1620 100 1600 100 {lab=vss}
N 1600 100 1600 360 {lab=vss}
N 1660 280 1660 360 {lab=vss}
N 1660 250 1660 360 {lab=vss}
N 1840 280 1840 360 {lab=vss}
N 1840 250 1840 360 {lab=vss}
N -200 360 20 360 {lab=vss}
N 20 360 140 360 {lab=vss}
N 140 360 260 360 {lab=vss}
N 260 360 380 360 {lab=vss}
N 380 360 500 360 {lab=vss}
N 500 360 620 360 {lab=vss}
N 620 360 740 360 {lab=vss}
N 740 360 960 360 {lab=vss}
N 960 360 1220 360 {lab=vss}
N 1220 360 1460 360 {lab=vss}
N 1460 360 1600 360 {lab=vss}
N 1600 360 1660 360 {lab=vss}
N 1660 360 1840 360 {lab=vss}
N -200 200 920 200 {lab=ibias}
N -200 120 -200 200 {lab=ibias}
N -20 250 -20 200 {lab=ibias}
N 20 220 20 200 {lab=ibias}
N 100 250 100 200 {lab=ibias}
N 220 250 220 200 {lab=ibias}
N 340 250 340 200 {lab=ibias}
N 460 250 460 200 {lab=ibias}
N 580 250 580 200 {lab=ibias}
N 700 250 700 200 {lab=ibias}
N 920 250 920 200 {lab=ibias}
N 1280 -130 2460 -130 {lab=pd}
N 1280 -200 1280 -130 {lab=pd}
N 1800 -200 1800 -130 {lab=pd}
N 1840 -170 1840 -130 {lab=pd}
N 1840 220 1840 -130 {lab=pd}
N 1980 -200 1980 -130 {lab=pd}
N 2140 -200 2140 -130 {lab=pd}
N 2300 -200 2300 -130 {lab=pd}
N 2460 -200 2460 -130 {lab=pd}
N 1220 -170 1220 40 {lab=x}
N 1140 -170 1220 -170 {lab=x}
N 1320 -170 1220 -170 {lab=x}
N 1440 10 1220 10 {lab=x}
N 920 -170 1100 -170 {lab=pb}
N 920 -200 920 -170 {lab=pb}
N 960 220 960 -170 {lab=pb}
N 1100 -200 1100 -170 {lab=pb}
N 1620 220 1800 220 {lab=d}
N 1620 250 1620 220 {lab=d}
N 1660 130 1660 220 {lab=d}
N 1800 250 1800 220 {lab=d}
N 1440 70 1660 70 {lab=q}
N 1660 100 1660 70 {lab=q}
N 140 120 140 220 {lab=o0}
N 260 120 260 220 {lab=o1}
N 380 120 380 220 {lab=o2}
N 500 120 500 220 {lab=o3}
N 620 120 620 220 {lab=o4}
N 740 120 740 220 {lab=o5}
N 1040 40 1180 40 {lab=vrefl}
N 2020 -170 2020 -60 {lab=nref0}
N 2180 -170 2180 -60 {lab=nref1}
N 2340 -170 2340 -60 {lab=nref2}
N 2500 -170 2500 -60 {lab=nref3}
N 2500 -300 2840 -300 {lab=vdda}
N 2640 -230 2640 -300 {lab=vdda}
N 2640 -200 2640 -300 {lab=vdda}
N 2840 -230 2840 -300 {lab=vdda}
N 2840 -200 2840 -300 {lab=vdda}
N 1840 360 2840 360 {lab=vss}
N 2640 280 2640 360 {lab=vss}
N 2640 250 2640 360 {lab=vss}
N 2840 280 2840 360 {lab=vss}
N 2840 250 2840 360 {lab=vss}
N 2640 -170 2640 -60 {lab=rp}
N 2600 -200 2600 -130 {lab=rp}
N 2600 -130 2640 -130 {lab=rp}
N 2640 -30 2640 220 {lab=abp}
N 2600 -60 2600 0 {lab=abp}
N 2600 0 2640 0 {lab=abp}
N 2640 100 2700 100 {lab=abp}
N 2840 -170 2840 70 {lab=abn}
N 2800 100 2800 40 {lab=abn}
N 2800 40 2840 40 {lab=abn}
N 2840 -20 2900 -20 {lab=abn}
N 2840 130 2840 220 {lab=rn}
N 2800 250 2800 180 {lab=rn}
N 2800 180 2840 180 {lab=rn}
C {devices/ipin.sym} -200 120 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} 140 120 0 0 {name=p2 lab=o0}
C {devices/iopin.sym} 260 120 0 0 {name=p3 lab=o1}
C {devices/iopin.sym} 380 120 0 0 {name=p4 lab=o2}
C {devices/iopin.sym} 500 120 0 0 {name=p5 lab=o3}
C {devices/iopin.sym} 620 120 0 0 {name=p6 lab=o4}
C {devices/iopin.sym} 740 120 0 0 {name=p7 lab=o5}
C {devices/ipin.sym} 1040 40 0 0 {name=p10 lab=vrefl}
C {devices/iopin.sym} 2020 -60 0 0 {name=p11 lab=nref0}
C {devices/iopin.sym} 2180 -60 0 0 {name=p12 lab=nref1}
C {devices/iopin.sym} 2340 -60 0 0 {name=p13 lab=nref2}
C {devices/iopin.sym} 2500 -60 0 0 {name=p14 lab=nref3}
C {devices/iopin.sym} 2700 100 0 0 {name=p15 lab=abp}
C {devices/iopin.sym} 2900 -20 0 0 {name=p16 lab=abn}
C {devices/iopin.sym} -200 -300 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=M0 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 250 0 0 {name=M1 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 250 0 0 {name=M2 L=9.5 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 250 0 0 {name=M3 L=9.5 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 250 0 0 {name=M4 L=9.5 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=M5 L=9.5 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 250 0 0 {name=M6 L=4 W=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 250 0 0 {name=MS L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -200 0 0 {name=MPB L=2 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -200 0 0 {name=MPA L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MPX L=6 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 40 0 0 {name=MA L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 40 2 0 {name=R3 L=375 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 100 0 0 {name=MC L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 250 0 0 {name=MN L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 250 0 0 {name=MNO L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -200 0 0 {name=MPD L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -200 0 0 {name=MO0 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 -200 0 0 {name=MO1 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 -200 0 0 {name=MO2 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 -200 0 0 {name=MO3 L=6 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 1490 -130 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} 1380 10 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 950 -170 0 0 {name=l3 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 1650 220 0 0 {name=l4 sig_type=std_logic lab=d}
C {devices/lab_wire.sym} 1590 70 0 0 {name=l5 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 -200 0 0 {name=MRPO L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 -60 0 0 {name=MRPA L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 250 0 0 {name=MRS L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -200 0 0 {name=MRNS L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 100 0 0 {name=MRNA L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2820 250 0 0 {name=MRNO L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2600 250 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2800 -200 0 0 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2840 100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2640 -110 0 0 {name=l9 sig_type=std_logic lab=rp}
C {devices/lab_wire.sym} 2840 160 0 0 {name=l10 sig_type=std_logic lab=rn}
