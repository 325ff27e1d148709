v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* interp_buffer.sch           four-input interpolating class-AB buffer
* ============================================================================} -1200 -700 0 0 0.3 0.3 {}
T {input selectors} -1000 420 0 0 0.25 0.25 {}
T {small, pair gates only} -770 600 0 0 0.15 0.15 {}
T {bias and tails} -100 -560 0 0 0.25 0.25 {}
T {diode for 10 uA bias} 30 -260 0 0 0.15 0.15 {}
T {W/L 20 keeps tail headroom} 310 -260 0 0 0.15 0.15 {}
T {input pairs} 200 -560 0 0 0.25 0.25 {}
T {area sets offset sigma} 230 -60 0 0 0.15 0.15 {}
T {loop-gain test point} 3420 -290 0 0 0.15 0.15 {}
T {mirror load} 1760 420 0 0 0.25 0.25 {}
T {Vgs close to xn} 1830 280 0 0 0.15 0.15 {}
T {class-AB control} 2260 -560 0 0 0.25 0.25 {}
T {long, tracks MPSR} 2330 -260 0 0 0.15 0.15 {}
T {returns the floating branch} 2430 280 0 0 0.15 0.15 {}
T {sink reference} 3130 -260 0 0 0.15 0.15 {}
T {long for sink matching} 3130 280 0 0 0.15 0.15 {}
T {well on source like MPD2} 2330 -60 0 0 0.15 0.15 {}
T {same density as MND2} 2490 -60 0 0 0.15 0.15 {}
T {5 uA into NMOS stack} 2730 -260 0 0 0.15 0.15 {}
T {well on source, ss headroom} 2930 -60 0 0 0.15 0.15 {}
T {5 uA out of PMOS stack} 2930 280 0 0 0.15 0.15 {}
T {output stage} 3560 -560 0 0 0.25 0.25 {}
T {14 stack units, 60 uA idle} 3630 -260 0 0 0.15 0.15 {}
T {14 stack units, 60 uA idle} 3630 280 0 0 0.15 0.15 {}
T {moves Miller zero left} 3330 100 0 0 0.15 0.15 {}
T {NMOS gate only, no xp kick} 3480 100 0 0 0.15 0.15 {}
T {two units, MIM stops at 30 um} 3480 120 0 0 0.15 0.15 {}
T {isolates eight hold capacitors} 3750 40 0 0 0.15 0.15 {}
N -460 560 -590 560 {lab=vdda}
N -590 560 -590 -420 {lab=vdda}
N -460 740 -590 740 {lab=vdda}
N -590 740 -590 -420 {lab=vdda}
N -460 920 -590 920 {lab=vdda}
N -590 920 -590 -420 {lab=vdda}
N -460 1100 -590 1100 {lab=vdda}
N -590 1100 -590 -420 {lab=vdda}
N -460 1280 -590 1280 {lab=vdda}
N -590 1280 -590 -420 {lab=vdda}
N -460 1460 -590 1460 {lab=vdda}
N -590 1460 -590 -420 {lab=vdda}
N 20 -330 20 -420 {lab=vdda}
N 20 -300 20 -420 {lab=vdda}
N 300 -330 300 -420 {lab=vdda}
N 300 -300 300 -420 {lab=vdda}
N 700 -330 700 -420 {lab=vdda}
N 700 -300 700 -420 {lab=vdda}
N 1100 -330 1100 -420 {lab=vdda}
N 1100 -300 1100 -420 {lab=vdda}
N 1500 -330 1500 -420 {lab=vdda}
N 1500 -300 1500 -420 {lab=vdda}
N 2320 -330 2320 -420 {lab=vdda}
N 2320 -300 2320 -420 {lab=vdda}
N 3120 -330 3120 -420 {lab=vdda}
N 3120 -300 3120 -420 {lab=vdda}
N 2720 -330 2720 -420 {lab=vdda}
N 2720 -300 2720 -420 {lab=vdda}
N 2920 -330 2920 -420 {lab=vdda}
N 2920 -300 2920 -420 {lab=vdda}
N 3620 -330 3620 -420 {lab=vdda}
N 3620 -300 3620 -420 {lab=vdda}
N -1120 -420 -590 -420 {lab=vdda}
N -590 -420 20 -420 {lab=vdda}
N 20 -420 300 -420 {lab=vdda}
N 300 -420 700 -420 {lab=vdda}
N 700 -420 1100 -420 {lab=vdda}
N 1100 -420 1500 -420 {lab=vdda}
N 1500 -420 2320 -420 {lab=vdda}
N 2320 -420 2720 -420 {lab=vdda}
N 2720 -420 2920 -420 {lab=vdda}
N 2920 -420 3120 -420 {lab=vdda}
N 3120 -420 3620 -420 {lab=vdda}
N -780 560 -650 560 {lab=vss}
N -650 560 -650 1580 {lab=vss}
N -780 740 -650 740 {lab=vss}
N -650 740 -650 1580 {lab=vss}
N -780 920 -650 920 {lab=vss}
N -650 920 -650 1580 {lab=vss}
N -780 1100 -650 1100 {lab=vss}
N -650 1100 -650 1580 {lab=vss}
N -780 1280 -650 1280 {lab=vss}
N -650 1280 -650 1580 {lab=vss}
N -780 1460 -650 1460 {lab=vss}
N -650 1460 -650 1580 {lab=vss}
N 3500 -260 3500 360 {lab=vss}
N 1820 270 1820 360 {lab=vss}
N 1820 240 1820 360 {lab=vss}
N 2020 270 2020 360 {lab=vss}
N 2020 240 2020 360 {lab=vss}
N 2420 270 2420 360 {lab=vss}
N 2420 240 2420 360 {lab=vss}
N 3120 270 3120 360 {lab=vss}
N 3120 240 3120 360 {lab=vss}
N 2480 -100 2610 -100 {lab=vss}
N 2610 -100 2610 360 {lab=vss}
N 2720 80 2850 80 {lab=vss}
N 2850 80 2850 360 {lab=vss}
N 2720 270 2720 360 {lab=vss}
N 2720 240 2720 360 {lab=vss}
N 2920 270 2920 360 {lab=vss}
N 2920 240 2920 360 {lab=vss}
N 3620 270 3620 360 {lab=vss}
N 3620 240 3620 360 {lab=vss}
N 3300 80 3300 360 {lab=vss}
N 3720 20 3720 360 {lab=vss}
N -1150 360 -1150 1580 {lab=vss}
N -1150 360 1820 360 {lab=vss}
N 1820 360 2020 360 {lab=vss}
N 2020 360 2420 360 {lab=vss}
N 2420 360 2610 360 {lab=vss}
N 2610 360 2720 360 {lab=vss}
N 2720 360 2850 360 {lab=vss}
N 2850 360 2920 360 {lab=vss}
N 2920 360 3120 360 {lab=vss}
N 3120 360 3300 360 {lab=vss}
N 3300 360 3500 360 {lab=vss}
N 3500 360 3620 360 {lab=vss}
N 3620 360 3720 360 {lab=vss}
N -1150 1580 -650 1580 {lab=vss}
N -1200 -380 3080 -380 {lab=ibias}
N -20 -380 -20 -300 {lab=ibias}
N -20 -300 -20 -250 {lab=ibias}
N -20 -250 20 -250 {lab=ibias}
N 20 -250 20 -270 {lab=ibias}
N 2280 -380 2280 -300 {lab=ibias}
N 2680 -380 2680 -300 {lab=ibias}
N 3080 -380 3080 -300 {lab=ibias}
N 260 -380 260 -300 {lab=ibias}
N 660 -380 660 -300 {lab=ibias}
N 1060 -380 1060 -300 {lab=ibias}
N 1460 -380 1460 -300 {lab=ibias}
N 220 -20 3240 -20 {lab=xn}
N 220 -70 220 -20 {lab=xn}
N 620 -70 620 -20 {lab=xn}
N 1020 -70 1020 -20 {lab=xn}
N 1420 -70 1420 -20 {lab=xn}
N 2020 -20 2020 210 {lab=xn}
N 2320 -70 2320 -20 {lab=xn}
N 2480 -70 2480 -20 {lab=xn}
N 2420 210 2420 -20 {lab=xn}
N 3240 -20 3240 300 {lab=xn}
N 3240 60 3270 60 {lab=xn}
N 3240 300 3560 300 {lab=xn}
N 3560 300 3560 240 {lab=xn}
N 3560 240 3580 240 {lab=xn}
N -1200 -100 180 -100 {lab=vl}
N -1050 -100 -1050 1400 {lab=vl}
N -1050 680 -460 680 {lab=vl}
N -780 680 -780 710 {lab=vl}
N -460 680 -460 710 {lab=vl}
N -1050 1040 -460 1040 {lab=vl}
N -780 1040 -780 1070 {lab=vl}
N -460 1040 -460 1070 {lab=vl}
N -1050 1400 -460 1400 {lab=vl}
N -780 1400 -780 1430 {lab=vl}
N -460 1400 -460 1430 {lab=vl}
N -1200 500 -1000 500 {lab=vh}
N -1000 500 -1000 1220 {lab=vh}
N -1000 500 -460 500 {lab=vh}
N -780 500 -780 530 {lab=vh}
N -460 500 -460 530 {lab=vh}
N -1000 860 -460 860 {lab=vh}
N -780 860 -780 890 {lab=vh}
N -460 860 -460 890 {lab=vh}
N -1000 1220 -460 1220 {lab=vh}
N -780 1220 -780 1250 {lab=vh}
N -460 1220 -460 1250 {lab=vh}
N 380 0 1820 0 {lab=xd}
N 380 -70 380 0 {lab=xd}
N 780 -70 780 0 {lab=xd}
N 1180 -70 1180 0 {lab=xd}
N 1580 -70 1580 0 {lab=xd}
N 1820 0 1820 210 {lab=xd}
N 1780 240 1780 160 {lab=xd}
N 1780 160 1820 160 {lab=xd}
N 1820 160 1980 160 {lab=xd}
N 1980 160 1980 240 {lab=xd}
N -780 590 -780 620 {lab=g1}
N -460 590 -460 620 {lab=g1}
N -780 620 -360 620 {lab=g1}
N -780 770 -780 800 {lab=g1}
N -460 770 -460 800 {lab=g1}
N -780 800 -360 800 {lab=g1}
N -360 800 -360 440 {lab=g1}
N -360 440 560 440 {lab=g1}
N 560 440 560 -100 {lab=g1}
N 560 -100 580 -100 {lab=g1}
N -780 950 -780 980 {lab=g2}
N -460 950 -460 980 {lab=g2}
N -780 980 -340 980 {lab=g2}
N -780 1130 -780 1160 {lab=g2}
N -460 1130 -460 1160 {lab=g2}
N -780 1160 -340 1160 {lab=g2}
N -340 1160 -340 460 {lab=g2}
N -340 460 960 460 {lab=g2}
N 960 460 960 -100 {lab=g2}
N 960 -100 980 -100 {lab=g2}
N -780 1310 -780 1340 {lab=g3}
N -460 1310 -460 1340 {lab=g3}
N -780 1340 -320 1340 {lab=g3}
N -780 1490 -780 1520 {lab=g3}
N -460 1490 -460 1520 {lab=g3}
N -780 1520 -320 1520 {lab=g3}
N -320 1520 -320 480 {lab=g3}
N -320 480 1360 480 {lab=g3}
N 1360 480 1360 -100 {lab=g3}
N 1360 -100 1380 -100 {lab=g3}
N 300 -270 300 -160 {lab=tail0}
N 220 -160 380 -160 {lab=tail0}
N 220 -160 220 -100 {lab=tail0}
N 380 -160 380 -100 {lab=tail0}
N 700 -270 700 -160 {lab=tail1}
N 620 -160 780 -160 {lab=tail1}
N 620 -160 620 -100 {lab=tail1}
N 780 -160 780 -100 {lab=tail1}
N 1100 -270 1100 -160 {lab=tail2}
N 1020 -160 1180 -160 {lab=tail2}
N 1020 -160 1020 -100 {lab=tail2}
N 1180 -160 1180 -100 {lab=tail2}
N 1500 -270 1500 -160 {lab=tail3}
N 1420 -160 1580 -160 {lab=tail3}
N 1420 -160 1420 -100 {lab=tail3}
N 1580 -160 1580 -100 {lab=tail3}
N 340 -240 3470 -240 {lab=fb}
N 340 -240 340 -100 {lab=fb}
N 740 -240 740 -100 {lab=fb}
N 1140 -240 1140 -100 {lab=fb}
N 1540 -240 1540 -100 {lab=fb}
N 3620 -270 3620 210 {lab=drv}
N 3530 -240 3620 -240 {lab=drv}
N 3480 60 3620 60 {lab=drv}
N 3620 0 3690 0 {lab=drv}
N 2320 -270 2320 -100 {lab=xp}
N 2320 -200 2480 -200 {lab=xp}
N 2480 -200 2480 -130 {lab=xp}
N 2320 -180 3560 -180 {lab=xp}
N 3560 -180 3560 -300 {lab=xp}
N 3560 -300 3580 -300 {lab=xp}
N 3120 -270 3120 210 {lab=nr}
N 3080 240 3080 160 {lab=nr}
N 3080 160 3120 160 {lab=nr}
N 2380 300 3080 300 {lab=nr}
N 2380 300 2380 240 {lab=nr}
N 2880 300 2880 240 {lab=nr}
N 3080 300 3080 240 {lab=nr}
N 2920 -70 2920 210 {lab=pb2}
N 2880 -100 2880 -40 {lab=pb2}
N 2880 -40 2920 -40 {lab=pb2}
N 2920 30 2260 30 {lab=pb2}
N 2260 30 2260 -100 {lab=pb2}
N 2260 -100 2280 -100 {lab=pb2}
N 2720 -270 2720 50 {lab=nb2}
N 2680 80 2680 20 {lab=nb2}
N 2680 20 2720 20 {lab=nb2}
N 2720 -50 2420 -50 {lab=nb2}
N 2420 -50 2420 -100 {lab=nb2}
N 2420 -100 2440 -100 {lab=nb2}
N 2920 -270 2920 -100 {lab=pb1}
N 2880 -300 2880 -250 {lab=pb1}
N 2880 -250 2920 -250 {lab=pb1}
N 2720 110 2720 210 {lab=nb1}
N 2680 240 2680 160 {lab=nb1}
N 2680 160 2720 160 {lab=nb1}
N 3330 60 3420 60 {lab=zn}
N 3750 0 3860 0 {lab=out}
C {devices/ipin.sym} -1200 -100 0 0 {name=p1 lab=vl}
C {devices/ipin.sym} -1200 500 0 0 {name=p2 lab=vh}
C {devices/ipin.sym} -1200 1700 0 0 {name=p3 lab=i0}
C {devices/ipin.sym} -1200 1780 0 0 {name=p4 lab=i0b}
C {devices/ipin.sym} -1200 1720 0 0 {name=p5 lab=i1}
C {devices/ipin.sym} -1200 1800 0 0 {name=p6 lab=i1b}
C {devices/ipin.sym} -1200 1740 0 0 {name=p7 lab=i2}
C {devices/ipin.sym} -1200 1820 0 0 {name=p8 lab=i2b}
C {devices/opin.sym} 3860 0 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -1200 -380 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -1120 -420 0 0 {name=p11 lab=vdda}
C {devices/iopin.sym} -1150 360 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 560 0 0 {name=MSHN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -440 560 2 0 {name=MSHP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 740 0 0 {name=MSLN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -440 740 2 0 {name=MSLP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 920 0 0 {name=MSHN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -440 920 2 0 {name=MSHP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 1100 0 0 {name=MSLN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -440 1100 2 0 {name=MSLP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 1280 0 0 {name=MSHN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -440 1280 2 0 {name=MSHP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 1460 0 0 {name=MSLN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -440 1460 2 0 {name=MSLP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MPB L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -300 0 0 {name=MPT0 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -300 0 0 {name=MPT1 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -300 0 0 {name=MPT2 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -300 0 0 {name=MPT3 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MIP0 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -100 0 0 {name=MIM0 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MIP1 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -100 0 0 {name=MIM1 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MIP2 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -100 0 0 {name=MIM2 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MIP3 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -100 0 0 {name=MIM3 L=4 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 3500 -240 1 0 {name=RFB L=2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 240 0 0 {name=MLD L=4 W=22 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 240 0 0 {name=MLO L=4 W=22 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -300 0 0 {name=MPSA L=4 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 240 0 0 {name=MNSA L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -300 0 0 {name=MPSR L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 240 0 0 {name=MNR L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -100 0 0 {name=MAP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2460 -100 0 0 {name=MAN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -300 0 0 {name=MPSN L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 80 0 0 {name=MND2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 240 0 0 {name=MND1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -300 0 0 {name=MPD1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -100 0 0 {name=MPD2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 240 0 0 {name=MNSP L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -300 0 0 {name=MOP L=1 W=112 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 240 0 0 {name=MON L=1 W=56 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3300 60 3 0 {name=RZN L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 60 3 0 {name=CCN model=cap_mim_m3_1 W=22.6 L=22.6 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 3720 0 3 0 {name=RO L=7.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 560 0 1 {name=l1 sig_type=std_logic lab=i0b}
C {devices/lab_pin.sym} -820 740 0 0 {name=l2 sig_type=std_logic lab=i0b}
C {devices/lab_pin.sym} -820 560 0 0 {name=l3 sig_type=std_logic lab=i0}
C {devices/lab_pin.sym} -420 740 0 1 {name=l4 sig_type=std_logic lab=i0}
C {devices/lab_pin.sym} -820 1280 0 0 {name=l5 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} -420 1460 0 1 {name=l6 sig_type=std_logic lab=i2}
C {devices/lab_pin.sym} -420 1280 0 1 {name=l7 sig_type=std_logic lab=i2b}
C {devices/lab_pin.sym} -820 1460 0 0 {name=l8 sig_type=std_logic lab=i2b}
C {devices/lab_pin.sym} -420 920 0 1 {name=l9 sig_type=std_logic lab=i1b}
C {devices/lab_pin.sym} -820 1100 0 0 {name=l10 sig_type=std_logic lab=i1b}
C {devices/lab_pin.sym} -820 920 0 0 {name=l11 sig_type=std_logic lab=i1}
C {devices/lab_pin.sym} -420 1100 0 1 {name=l12 sig_type=std_logic lab=i1}
C {devices/lab_wire.sym} 1750 -20 0 0 {name=l13 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 410 0 0 0 {name=l14 sig_type=std_logic lab=xd}
C {devices/lab_wire.sym} -610 620 0 0 {name=l15 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} -610 980 0 0 {name=l16 sig_type=std_logic lab=g2}
C {devices/lab_wire.sym} -610 1340 0 0 {name=l17 sig_type=std_logic lab=g3}
C {devices/lab_wire.sym} 250 -160 0 0 {name=l18 sig_type=std_logic lab=tail0}
C {devices/lab_wire.sym} 650 -160 0 0 {name=l19 sig_type=std_logic lab=tail1}
C {devices/lab_wire.sym} 1050 -160 0 0 {name=l20 sig_type=std_logic lab=tail2}
C {devices/lab_wire.sym} 1450 -160 0 0 {name=l21 sig_type=std_logic lab=tail3}
C {devices/lab_wire.sym} 470 -240 0 0 {name=l22 sig_type=std_logic lab=fb}
C {devices/lab_wire.sym} 3640 0 0 0 {name=l23 sig_type=std_logic lab=drv}
C {devices/lab_wire.sym} 2350 -200 0 0 {name=l24 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 2590 300 0 0 {name=l25 sig_type=std_logic lab=nr}
C {devices/lab_wire.sym} 2890 30 0 0 {name=l26 sig_type=std_logic lab=pb2}
C {devices/lab_wire.sym} 2690 -50 0 0 {name=l27 sig_type=std_logic lab=nb2}
C {devices/lab_wire.sym} 2900 -250 0 0 {name=l28 sig_type=std_logic lab=pb1}
C {devices/lab_wire.sym} 2700 160 0 0 {name=l29 sig_type=std_logic lab=nb1}
C {devices/lab_wire.sym} 3360 60 0 0 {name=l30 sig_type=std_logic lab=zn}
