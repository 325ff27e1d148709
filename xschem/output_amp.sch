v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* output_amp.sch              two-stage Miller output amplifier with trim
* ============================================================================} -420 -640 0 0 0.3 0.3 {}
T {bias} -40 -560 0 0 0.25 0.25 {}
T {trim reference, unit instances} -130 260 0 0 0.15 0.15 {}
T {input pair} 200 -560 0 0 0.25 0.25 {}
T {sets trim step with Iu} 270 -130 0 0 0.15 0.15 {}
T {matches R1} 450 -130 0 0 0.15 0.15 {}
T {weak inversion, well on source} 250 0 0 0 0.15 0.15 {}
T {matches M1} 430 0 0 0 0.15 0.15 {}
T {wide cascode, low Vsg} 250 120 0 0 0.15 0.15 {}
T {matches MC1} 430 120 0 0 0.15 0.15 {}
T {cascode gate follows tail, L sets Vsd of M1} 590 -130 0 0 0.15 0.15 {}
T {mirror load, area sets most of the offset} 430 260 0 0 0.15 0.15 {}
T {matches M3} 250 260 0 0 0.15 0.15 {}
T {trim, code 32 is zero} -40 380 0 0 0.25 0.25 {}
T {steers to s1} 30 600 0 0 0.15 0.15 {}
T {steers to s2} 230 600 0 0 0.15 0.15 {}
T {steers to s1} 430 600 0 0 0.15 0.15 {}
T {steers to s2} 630 600 0 0 0.15 0.15 {}
T {steers to s1} 830 600 0 0 0.15 0.15 {}
T {steers to s2} 1030 600 0 0 0.15 0.15 {}
T {steers to s1} 1230 600 0 0 0.15 0.15 {}
T {steers to s2} 1430 600 0 0 0.15 0.15 {}
T {steers to s1} 1630 600 0 0 0.15 0.15 {}
T {steers to s2} 1830 600 0 0 0.15 0.15 {}
T {steers to s1} 2030 600 0 0 0.15 0.15 {}
T {steers to s2} 2230 600 0 0 0.15 0.15 {}
T {unit array, one instance a unit, one bin} 1300 380 0 0 0.2 0.2 {}
T {fixed unit, centres code 32} 2530 760 0 0 0.15 0.15 {}
T {always on, matches switches} 2630 600 0 0 0.15 0.15 {}
T {2 units, 1.85 uA diode} -130 -260 0 0 0.15 0.15 {}
T {12 units of MB0, tail 11 uA} 350 -260 0 0 0.15 0.15 {}
T {0.55 uA level shift} 590 260 0 0 0.15 0.15 {}
T {class-AB output stage} 860 -560 0 0 0.25 0.25 {}
T {matches MF} 810 -260 0 0 0.15 0.15 {}
T {copies the unit into MS} 810 260 0 0 0.15 0.15 {}
T {two units, take the floating current back} 930 260 0 0 0.15 0.15 {}
T {floating current, two units} 1050 -260 0 0 0.15 0.15 {}
T {well on gp, as its replica} 1050 -60 0 0 0.15 0.15 {}
T {replica in bias} 1170 -60 0 0 0.15 0.15 {}
T {7 replica units, 9 uA idle} 1290 -260 0 0 0.15 0.15 {}
T {7 replica units} 1290 260 0 0 0.15 0.15 {}
T {Miller, slew at ss} 1230 30 0 0 0.15 0.15 {}
T {zero for the 5 pF near end} 1230 100 0 0 0.15 0.15 {}
N -140 -330 -140 -420 {lab=vdda}
N -140 -300 -140 -420 {lab=vdda}
N 340 -330 340 -420 {lab=vdda}
N 340 -300 340 -420 {lab=vdda}
N 20 560 150 560 {lab=vdda}
N 150 560 150 420 {lab=vdda}
N 220 560 350 560 {lab=vdda}
N 350 560 350 420 {lab=vdda}
N 420 560 550 560 {lab=vdda}
N 550 560 550 420 {lab=vdda}
N 620 560 750 560 {lab=vdda}
N 750 560 750 420 {lab=vdda}
N 820 560 950 560 {lab=vdda}
N 950 560 950 420 {lab=vdda}
N 1020 560 1150 560 {lab=vdda}
N 1150 560 1150 420 {lab=vdda}
N 1220 560 1350 560 {lab=vdda}
N 1350 560 1350 420 {lab=vdda}
N 1420 560 1550 560 {lab=vdda}
N 1550 560 1550 420 {lab=vdda}
N 1620 560 1750 560 {lab=vdda}
N 1750 560 1750 420 {lab=vdda}
N 1820 560 1950 560 {lab=vdda}
N 1950 560 1950 420 {lab=vdda}
N 2020 560 2150 560 {lab=vdda}
N 2150 560 2150 420 {lab=vdda}
N 2220 560 2350 560 {lab=vdda}
N 2350 560 2350 420 {lab=vdda}
N 2620 560 2750 560 {lab=vdda}
N 2750 560 2750 420 {lab=vdda}
N -300 -420 -300 420 {lab=vdda}
N -300 -420 -140 -420 {lab=vdda}
N -140 -420 340 -420 {lab=vdda}
N -300 420 150 420 {lab=vdda}
N 150 420 350 420 {lab=vdda}
N 350 420 550 420 {lab=vdda}
N 550 420 750 420 {lab=vdda}
N 750 420 950 420 {lab=vdda}
N 950 420 1150 420 {lab=vdda}
N 1150 420 1350 420 {lab=vdda}
N 1350 420 1550 420 {lab=vdda}
N 1550 420 1750 420 {lab=vdda}
N 1750 420 1950 420 {lab=vdda}
N 1950 420 2150 420 {lab=vdda}
N 2150 420 2350 420 {lab=vdda}
N 2350 420 2750 420 {lab=vdda}
N -140 250 -140 320 {lab=vss}
N -140 220 -140 320 {lab=vss}
N 220 -170 220 320 {lab=vss}
N 400 -170 400 320 {lab=vss}
N 580 250 580 320 {lab=vss}
N 580 220 580 320 {lab=vss}
N 420 250 420 320 {lab=vss}
N 420 220 420 320 {lab=vss}
N 240 250 240 320 {lab=vss}
N 240 220 240 320 {lab=vss}
N 120 750 120 820 {lab=vss}
N 120 720 120 820 {lab=vss}
N 520 750 520 820 {lab=vss}
N 520 720 520 820 {lab=vss}
N 920 750 920 820 {lab=vss}
N 920 720 920 820 {lab=vss}
N 1320 750 1320 820 {lab=vss}
N 1320 720 1320 820 {lab=vss}
N 1720 750 1720 820 {lab=vss}
N 1720 720 1720 820 {lab=vss}
N 2120 750 2120 820 {lab=vss}
N 2120 720 2120 820 {lab=vss}
N 2520 750 2520 820 {lab=vss}
N 2520 720 2520 820 {lab=vss}
N 2580 560 2580 820 {lab=vss}
N -330 320 -330 820 {lab=vss}
N -330 320 -140 320 {lab=vss}
N -140 320 220 320 {lab=vss}
N 220 320 240 320 {lab=vss}
N 240 320 400 320 {lab=vss}
N 400 320 420 320 {lab=vss}
N 420 320 580 320 {lab=vss}
N 580 320 780 320 {lab=vss}
N -330 820 120 820 {lab=vss}
N 120 820 520 820 {lab=vss}
N 520 820 920 820 {lab=vss}
N 920 820 1320 820 {lab=vss}
N 1320 820 1720 820 {lab=vss}
N 1720 820 2120 820 {lab=vss}
N 2120 820 2520 820 {lab=vss}
N 2520 820 2580 820 {lab=vss}
N -400 190 -140 190 {lab=nref}
N -180 220 -180 190 {lab=nref}
N -220 190 -220 680 {lab=nref}
N -220 680 2480 680 {lab=nref}
N 540 220 540 290 {lab=nref}
N 540 290 -220 290 {lab=nref}
N 80 680 80 720 {lab=nref}
N 480 680 480 720 {lab=nref}
N 880 680 880 720 {lab=nref}
N 1280 680 1280 720 {lab=nref}
N 1680 680 1680 720 {lab=nref}
N 2080 680 2080 720 {lab=nref}
N 2480 680 2480 720 {lab=nref}
N 420 -140 420 -40 {lab=s2}
N 420 -110 520 -110 {lab=s2}
N 520 -110 520 480 {lab=s2}
N 220 480 2620 480 {lab=s2}
N 220 530 220 480 {lab=s2}
N 620 530 620 480 {lab=s2}
N 1020 530 1020 480 {lab=s2}
N 1420 530 1420 480 {lab=s2}
N 1820 530 1820 480 {lab=s2}
N 2220 530 2220 480 {lab=s2}
N 2620 530 2620 480 {lab=s2}
N 240 -140 240 -40 {lab=s1}
N 240 -110 120 -110 {lab=s1}
N 120 -110 120 460 {lab=s1}
N 20 460 2020 460 {lab=s1}
N 20 530 20 460 {lab=s1}
N 420 530 420 460 {lab=s1}
N 820 530 820 460 {lab=s1}
N 1220 530 1220 460 {lab=s1}
N 1620 530 1620 460 {lab=s1}
N 2020 530 2020 460 {lab=s1}
N -180 -360 -180 -300 {lab=ibias}
N 300 -360 300 -300 {lab=ibias}
N -180 -300 -180 -250 {lab=ibias}
N -180 -250 -140 -250 {lab=ibias}
N -140 -250 -140 -270 {lab=ibias}
N 340 -270 340 -230 {lab=tail}
N 240 -230 580 -230 {lab=tail}
N 240 -230 240 -200 {lab=tail}
N 420 -230 420 -200 {lab=tail}
N 580 -230 580 -170 {lab=tail}
N 580 -140 580 190 {lab=cg}
N 540 -170 540 -130 {lab=cg}
N 540 -130 580 -130 {lab=cg}
N 200 30 580 30 {lab=cg}
N 200 30 200 80 {lab=cg}
N 380 30 380 80 {lab=cg}
N 420 110 420 190 {lab=n1}
N 200 160 420 160 {lab=n1}
N 200 160 200 220 {lab=n1}
N 380 160 380 220 {lab=n1}
N 240 -10 240 80 {lab=d1}
N 420 -10 420 80 {lab=d2}
N 20 590 220 590 {lab=k0}
N 120 690 120 590 {lab=k0}
N 420 590 620 590 {lab=k1}
N 520 690 520 590 {lab=k1}
N 820 590 1020 590 {lab=k2}
N 920 690 920 590 {lab=k2}
N 1220 590 1420 590 {lab=k3}
N 1320 690 1320 590 {lab=k3}
N 1620 590 1820 590 {lab=k4}
N 1720 690 1720 590 {lab=k4}
N 2020 590 2220 590 {lab=k5}
N 2120 690 2120 590 {lab=k5}
N -400 -40 200 -40 {lab=inp}
N 2520 690 2620 690 {lab=kf}
N 2620 690 2620 590 {lab=kf}
N 340 -420 1280 -420 {lab=vdda}
N 800 -330 800 -420 {lab=vdda}
N 800 -300 800 -420 {lab=vdda}
N 1040 -330 1040 -420 {lab=vdda}
N 1040 -300 1040 -420 {lab=vdda}
N 1280 -330 1280 -420 {lab=vdda}
N 1280 -300 1280 -420 {lab=vdda}
N 780 320 1280 320 {lab=vss}
N 800 250 800 320 {lab=vss}
N 800 220 800 320 {lab=vss}
N 920 250 920 320 {lab=vss}
N 920 220 920 320 {lab=vss}
N 1280 250 1280 320 {lab=vss}
N 1280 220 1280 320 {lab=vss}
N -400 -360 1000 -360 {lab=ibias}
N 760 -360 760 -300 {lab=ibias}
N 1000 -360 1000 -300 {lab=ibias}
N 240 110 240 190 {lab=gn}
N 240 140 1220 140 {lab=gn}
N 920 140 920 190 {lab=gn}
N 1040 -70 1040 140 {lab=gn}
N 1160 -70 1160 140 {lab=gn}
N 1200 130 1200 140 {lab=gn}
N 1200 60 1200 70 {lab=nz}
N 1220 140 1220 220 {lab=gn}
N 1220 220 1240 220 {lab=gn}
N 800 -270 800 190 {lab=nb}
N 760 220 760 190 {lab=nb}
N 760 190 800 190 {lab=nb}
N 800 190 860 190 {lab=nb}
N 860 190 860 220 {lab=nb}
N 860 220 880 220 {lab=nb}
N 1040 -270 1040 -100 {lab=gp}
N 1040 -200 1160 -200 {lab=gp}
N 1160 -200 1160 -130 {lab=gp}
N 1160 -200 1220 -200 {lab=gp}
N 1220 -200 1220 -300 {lab=gp}
N 1220 -300 1240 -300 {lab=gp}
N 1280 -270 1280 190 {lab=out}
N 1280 0 1560 0 {lab=out}
N 1200 0 1280 0 {lab=out}
C {devices/ipin.sym} -400 -40 0 0 {name=p1 lab=inp}
C {devices/opin.sym} 1560 0 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 620 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -400 480 0 0 {name=p4 lab=tb0}
C {devices/ipin.sym} -400 640 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -400 500 0 0 {name=p6 lab=tb1}
C {devices/ipin.sym} -400 660 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -400 520 0 0 {name=p8 lab=tb2}
C {devices/ipin.sym} -400 680 0 0 {name=p9 lab=t3}
C {devices/ipin.sym} -400 540 0 0 {name=p10 lab=tb3}
C {devices/ipin.sym} -400 700 0 0 {name=p11 lab=t4}
C {devices/ipin.sym} -400 560 0 0 {name=p12 lab=tb4}
C {devices/ipin.sym} -400 720 0 0 {name=p13 lab=t5}
C {devices/ipin.sym} -400 580 0 0 {name=p14 lab=tb5}
C {devices/iopin.sym} -400 -360 0 0 {name=p15 lab=ibias}
C {devices/ipin.sym} -400 190 0 0 {name=p18 lab=nref}
C {devices/ipin.sym} -400 760 0 0 {name=p19 lab=abp}
C {devices/ipin.sym} -400 780 0 0 {name=p20 lab=abn}
C {devices/iopin.sym} -300 -420 0 0 {name=p16 lab=vdda}
C {devices/iopin.sym} -330 320 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -300 0 0 {name=MB0 L=2 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -300 0 0 {name=MT L=2 W=1.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 220 0 0 {name=MNR0 L=8 W=2 nf=1 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -170 0 0 {name=R1 L=5.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -170 0 0 {name=R2 L=5.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -40 0 0 {name=M1 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -40 0 0 {name=M2 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 80 0 0 {name=MC1 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 80 0 0 {name=MC2 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -170 0 0 {name=MCD L=1.8 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 220 0 0 {name=MCS L=8 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 220 0 0 {name=M3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 220 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 720 0 0 {name=MU0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MA0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 560 0 0 {name=MP0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 720 0 0 {name=MU1 L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 560 0 0 {name=MA1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 560 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 720 0 0 {name=MU3 L=8 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 560 0 0 {name=MA2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 560 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 720 0 0 {name=MU7 L=8 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 560 0 0 {name=MA3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 560 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 720 0 0 {name=MU15 L=8 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 560 0 0 {name=MA4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 560 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 720 0 0 {name=MU31 L=8 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 560 0 0 {name=MA5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 560 0 0 {name=MP5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 720 0 0 {name=MUF L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 560 0 0 {name=MPF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l1 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1980 560 0 0 {name=l2 sig_type=std_logic lab=tb5}
C {devices/lab_pin.sym} -20 560 0 0 {name=l3 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l4 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 180 560 0 0 {name=l5 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l6 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 580 560 0 0 {name=l7 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l8 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 980 560 0 0 {name=l9 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2180 560 0 0 {name=l10 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 380 560 0 0 {name=l11 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 780 560 0 0 {name=l12 sig_type=std_logic lab=tb2}
C {devices/lab_wire.sym} 2390 480 0 0 {name=l13 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 50 460 0 0 {name=l14 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 270 -230 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 300 30 0 0 {name=l16 sig_type=std_logic lab=cg}
C {devices/lab_wire.sym} 230 160 0 0 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 240 20 0 0 {name=l19 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 420 20 0 0 {name=l20 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 150 590 0 0 {name=l21 sig_type=std_logic lab=k0}
C {devices/lab_wire.sym} 550 590 0 0 {name=l22 sig_type=std_logic lab=k1}
C {devices/lab_wire.sym} 950 590 0 0 {name=l23 sig_type=std_logic lab=k2}
C {devices/lab_wire.sym} 1350 590 0 0 {name=l24 sig_type=std_logic lab=k3}
C {devices/lab_wire.sym} 1750 590 0 0 {name=l25 sig_type=std_logic lab=k4}
C {devices/lab_wire.sym} 2150 590 0 0 {name=l26 sig_type=std_logic lab=k5}
C {devices/lab_wire.sym} 2550 690 0 0 {name=l28 sig_type=std_logic lab=kf}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -300 0 0 {name=MFN L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 220 0 0 {name=MND L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 220 0 0 {name=MS L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -300 0 0 {name=MF L=2 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -100 0 0 {name=MAP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -100 0 0 {name=MAN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -300 0 0 {name=M7 L=1 W=5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 220 0 0 {name=M6 L=1 W=5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 30 0 0 {name=CC model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 100 0 0 {name=RZ L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l29 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l30 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 1160 -100 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_wire.sym} 700 140 0 0 {name=l17 sig_type=std_logic lab=gn}
C {devices/lab_wire.sym} 1100 -200 0 0 {name=l27 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} 800 -100 0 0 {name=l34 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 1200 65 0 0 {name=l35 sig_type=std_logic lab=nz}
