v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* comparator.sch              auto-zeroed preamp, StrongARM, SR latch
* ============================================================================} -1700 -760 0 0 0.3 0.3 {font=monospace}
T {TG, 0.5 to 1.3 V} -1370 -260 0 0 0.2 0.2 {}
T {ties the input to the bus} -1370 460 0 0 0.2 0.2 {}
T {TG, NMOS carries it when cold} -370 -60 0 0 0.2 0.2 {}
T {parks the mirror off} -530 -260 0 0 0.2 0.2 {}
T {10 uA diode, low overdrive} -210 -260 0 0 0.2 0.2 {}
T {two units, 20 uA tail} 30 -260 0 0 0.2 0.2 {}
T {weak inversion, large for offset, four 10 um fingers} 30 -60 0 0 0.2 0.2 {}
T {gain about 14 a stage} 50 120 0 0 0.2 0.2 {}
T {two units, 20 uA tail} 510 -260 0 0 0.2 0.2 {}
T {stores both stage offsets} 990 160 0 0 0.2 0.2 {}
T {reset to the bias line} 970 -60 0 0 0.2 0.2 {}
T {weak tail, longer integration} 1870 280 0 0 0.2 0.2 {}
T {small, limits kickback on la and lb, two 1 um units} 1750 120 0 0 0.2 0.2 {}
T {reset with clk low} 1590 -260 0 0 0.2 0.2 {}
T {low threshold, trips late} 2530 -260 0 0 0.2 0.2 {}
T {holds the decision through reset} 2930 -260 0 0 0.2 0.2 {}
T {thick oxide, swings 0 to vddl} 3730 -260 0 0 0.2 0.2 {}
T {balances the load on q and qb} 3930 -260 0 0 0.2 0.2 {}
N -1060 -300 -1190 -300 {lab=vdda}
N -1190 -300 -1190 -420 {lab=vdda}
N -1060 -120 -1190 -120 {lab=vdda}
N -1190 -120 -1190 -420 {lab=vdda}
N -1060 60 -1190 60 {lab=vdda}
N -1190 60 -1190 -420 {lab=vdda}
N -1060 240 -1190 240 {lab=vdda}
N -1190 240 -1190 -420 {lab=vdda}
N -1060 420 -1190 420 {lab=vdda}
N -1190 420 -1190 -420 {lab=vdda}
N -420 -100 -550 -100 {lab=vdda}
N -550 -100 -550 -420 {lab=vdda}
N -540 -330 -540 -420 {lab=vdda}
N -540 -300 -540 -420 {lab=vdda}
N -220 -330 -220 -420 {lab=vdda}
N -220 -300 -220 -420 {lab=vdda}
N 20 -330 20 -420 {lab=vdda}
N 20 -300 20 -420 {lab=vdda}
N 180 -330 180 -420 {lab=vdda}
N 180 -300 180 -420 {lab=vdda}
N 500 -330 500 -420 {lab=vdda}
N 500 -300 500 -420 {lab=vdda}
N 660 -330 660 -420 {lab=vdda}
N 660 -300 660 -420 {lab=vdda}
N 1220 -100 1180 -100 {lab=vdda}
N 1180 -100 1180 -420 {lab=vdda}
N 1220 440 1180 440 {lab=vdda}
N 1180 440 1180 -420 {lab=vdda}
N 1740 -330 1740 -420 {lab=vdda}
N 1740 -300 1740 -420 {lab=vdda}
N 1980 -330 1980 -420 {lab=vdda}
N 1980 -300 1980 -420 {lab=vdda}
N 1580 -330 1580 -420 {lab=vdda}
N 1580 -300 1580 -420 {lab=vdda}
N 2140 -330 2140 -420 {lab=vdda}
N 2140 -300 2140 -420 {lab=vdda}
N 1420 -330 1420 -420 {lab=vdda}
N 1420 -300 1420 -420 {lab=vdda}
N 2300 -330 2300 -420 {lab=vdda}
N 2300 -300 2300 -420 {lab=vdda}
N 2520 -330 2520 -420 {lab=vdda}
N 2520 -300 2520 -420 {lab=vdda}
N 2680 -330 2680 -420 {lab=vdda}
N 2680 -300 2680 -420 {lab=vdda}
N 2920 -330 2920 -420 {lab=vdda}
N 2920 -300 2920 -420 {lab=vdda}
N 2920 -100 3050 -100 {lab=vdda}
N 3050 -100 3050 -420 {lab=vdda}
N 3320 -330 3320 -420 {lab=vdda}
N 3320 -300 3320 -420 {lab=vdda}
N 3320 -100 3450 -100 {lab=vdda}
N 3450 -100 3450 -420 {lab=vdda}
N -1620 -420 -1190 -420 {lab=vdda}
N -1190 -420 -550 -420 {lab=vdda}
N -550 -420 -540 -420 {lab=vdda}
N -540 -420 -220 -420 {lab=vdda}
N -220 -420 20 -420 {lab=vdda}
N 20 -420 180 -420 {lab=vdda}
N 180 -420 500 -420 {lab=vdda}
N 500 -420 660 -420 {lab=vdda}
N 660 -420 1180 -420 {lab=vdda}
N 1180 -420 1420 -420 {lab=vdda}
N 1420 -420 1580 -420 {lab=vdda}
N 1580 -420 1740 -420 {lab=vdda}
N 1740 -420 1980 -420 {lab=vdda}
N 1980 -420 2140 -420 {lab=vdda}
N 2140 -420 2300 -420 {lab=vdda}
N 2300 -420 2520 -420 {lab=vdda}
N 2520 -420 2680 -420 {lab=vdda}
N 2680 -420 2920 -420 {lab=vdda}
N 2920 -420 3050 -420 {lab=vdda}
N 3050 -420 3320 -420 {lab=vdda}
N 3320 -420 3450 -420 {lab=vdda}
N -1380 -300 -1250 -300 {lab=vss}
N -1250 -300 -1250 620 {lab=vss}
N -1380 -120 -1250 -120 {lab=vss}
N -1250 -120 -1250 620 {lab=vss}
N -1380 60 -1250 60 {lab=vss}
N -1250 60 -1250 620 {lab=vss}
N -1380 240 -1250 240 {lab=vss}
N -1250 240 -1250 620 {lab=vss}
N -1380 420 -1250 420 {lab=vss}
N -1250 420 -1250 620 {lab=vss}
N -740 -100 -610 -100 {lab=vss}
N -610 -100 -610 620 {lab=vss}
N 20 110 20 620 {lab=vss}
N 0 80 0 620 {lab=vss}
N 260 110 260 620 {lab=vss}
N 240 80 240 620 {lab=vss}
N 500 110 500 620 {lab=vss}
N 480 80 480 620 {lab=vss}
N 740 110 740 620 {lab=vss}
N 720 80 720 620 {lab=vss}
N 960 -100 1000 -100 {lab=vss}
N 1000 -100 1000 620 {lab=vss}
N 960 440 1000 440 {lab=vss}
N 1000 440 1000 620 {lab=vss}
N 1860 270 1860 620 {lab=vss}
N 1860 240 1860 620 {lab=vss}
N 1740 80 1870 80 {lab=vss}
N 1870 80 1870 620 {lab=vss}
N 1980 80 1850 80 {lab=vss}
N 1850 80 1850 620 {lab=vss}
N 1740 -100 1870 -100 {lab=vss}
N 1870 -100 1870 620 {lab=vss}
N 1980 -100 1850 -100 {lab=vss}
N 1850 -100 1850 620 {lab=vss}
N 2520 270 2520 620 {lab=vss}
N 2520 240 2520 620 {lab=vss}
N 2680 270 2680 620 {lab=vss}
N 2680 240 2680 620 {lab=vss}
N 2920 270 2920 620 {lab=vss}
N 2920 240 2920 620 {lab=vss}
N 3080 270 3080 620 {lab=vss}
N 3080 240 3080 620 {lab=vss}
N 3320 270 3320 620 {lab=vss}
N 3320 240 3320 620 {lab=vss}
N 3480 270 3480 620 {lab=vss}
N 3480 240 3480 620 {lab=vss}
N 3720 270 3720 620 {lab=vss}
N 3720 240 3720 620 {lab=vss}
N 3920 270 3920 620 {lab=vss}
N 3920 240 3920 620 {lab=vss}
N -1650 620 -1250 620 {lab=vss}
N -1250 620 -610 620 {lab=vss}
N -610 620 0 620 {lab=vss}
N 0 620 20 620 {lab=vss}
N 20 620 240 620 {lab=vss}
N 240 620 260 620 {lab=vss}
N 260 620 480 620 {lab=vss}
N 480 620 500 620 {lab=vss}
N 500 620 720 620 {lab=vss}
N 720 620 740 620 {lab=vss}
N 740 620 1000 620 {lab=vss}
N 1000 620 1850 620 {lab=vss}
N 1850 620 1860 620 {lab=vss}
N 1860 620 1870 620 {lab=vss}
N 1870 620 2520 620 {lab=vss}
N 2520 620 2680 620 {lab=vss}
N 2680 620 2920 620 {lab=vss}
N 2920 620 3080 620 {lab=vss}
N 3080 620 3320 620 {lab=vss}
N 3320 620 3480 620 {lab=vss}
N 3480 620 3720 620 {lab=vss}
N 3720 620 3920 620 {lab=vss}
N 3720 -330 3720 -470 {lab=vddl}
N 3720 -300 3720 -470 {lab=vddl}
N 3920 -330 3920 -470 {lab=vddl}
N 3920 -300 3920 -470 {lab=vddl}
N 3600 -470 3720 -470 {lab=vddl}
N 3720 -470 3920 -470 {lab=vddl}
N -740 -70 -740 -40 {lab=pbias}
N -420 -70 -420 -40 {lab=pbias}
N -740 -40 -320 -40 {lab=pbias}
N -540 -270 -540 -220 {lab=pbias}
N -220 -270 -220 -220 {lab=pbias}
N -540 -220 -220 -220 {lab=pbias}
N -320 -220 -320 -40 {lab=pbias}
N -260 -300 -260 -380 {lab=pbias}
N -260 -380 620 -380 {lab=pbias}
N -20 -380 -20 -300 {lab=pbias}
N 140 -380 140 -300 {lab=pbias}
N 460 -380 460 -300 {lab=pbias}
N 620 -380 620 -300 {lab=pbias}
N -260 -300 -260 -240 {lab=pbias}
N -260 -240 -220 -240 {lab=pbias}
N -220 -220 -220 -180 {lab=pbias}
N -220 -180 1150 -180 {lab=pbias}
N 960 -70 960 -40 {lab=pbias}
N 1220 -70 1220 -40 {lab=pbias}
N 960 -40 1220 -40 {lab=pbias}
N 960 470 960 500 {lab=pbias}
N 1220 470 1220 500 {lab=pbias}
N 960 500 1220 500 {lab=pbias}
N 1150 -180 1150 -40 {lab=pbias}
N 1150 -40 1150 500 {lab=pbias}
N -1380 -270 -1380 -240 {lab=inp}
N -1060 -270 -1060 -240 {lab=inp}
N -1380 -240 -880 -240 {lab=inp}
N -1380 -90 -1380 -60 {lab=inp}
N -1060 -90 -1060 -60 {lab=inp}
N -1380 -60 -880 -60 {lab=inp}
N -1380 90 -1380 120 {lab=inp}
N -1060 90 -1060 120 {lab=inp}
N -1380 120 -880 120 {lab=inp}
N -1380 270 -1380 300 {lab=inp}
N -1060 270 -1060 300 {lab=inp}
N -1380 300 -880 300 {lab=inp}
N -1380 360 -880 360 {lab=inp}
N -1380 360 -1380 390 {lab=inp}
N -1060 360 -1060 390 {lab=inp}
N -880 -240 -880 360 {lab=inp}
N -880 0 -200 0 {lab=inp}
N -200 0 -200 -100 {lab=inp}
N -200 -100 -20 -100 {lab=inp}
N 1740 -270 1740 -130 {lab=qn}
N 1580 -270 1580 -250 {lab=qn}
N 1580 -250 1740 -250 {lab=qn}
N 1740 -180 2020 -180 {lab=qn}
N 2020 -300 2020 -100 {lab=qn}
N 2020 -160 2480 -160 {lab=qn}
N 2480 -300 2480 240 {lab=qn}
N 1980 -270 1980 -130 {lab=qp}
N 2140 -270 2140 -250 {lab=qp}
N 2140 -250 1980 -250 {lab=qp}
N 1980 -200 1700 -200 {lab=qp}
N 1700 -300 1700 -100 {lab=qp}
N 1980 -230 2640 -230 {lab=qp}
N 2640 -300 2640 240 {lab=qp}
N 2920 -70 2920 210 {lab=q}
N 2920 170 3080 170 {lab=q}
N 3080 170 3080 210 {lab=q}
N 2920 -40 3240 -40 {lab=q}
N 3240 -100 3240 280 {lab=q}
N 3240 -100 3280 -100 {lab=q}
N 3240 280 3420 280 {lab=q}
N 3420 280 3420 240 {lab=q}
N 3420 240 3440 240 {lab=q}
N 3420 280 3880 280 {lab=q}
N 3880 -300 3880 280 {lab=q}
N 3320 -70 3320 210 {lab=qb}
N 3320 130 3480 130 {lab=qb}
N 3480 130 3480 210 {lab=qb}
N 2860 -20 3320 -20 {lab=qb}
N 3320 -20 3680 -20 {lab=qb}
N 2860 -20 2860 -100 {lab=qb}
N 2860 -100 2880 -100 {lab=qb}
N 3020 -20 3020 240 {lab=qb}
N 3020 240 3040 240 {lab=qb}
N 3680 -300 3680 240 {lab=qb}
N 20 -270 20 -230 {lab=tail}
N 180 -270 180 -230 {lab=tail}
N 20 -230 260 -230 {lab=tail}
N 20 -230 20 -100 {lab=tail}
N 260 -230 260 -100 {lab=tail}
N 500 -270 500 -230 {lab=tail2}
N 660 -270 660 -230 {lab=tail2}
N 500 -230 740 -230 {lab=tail2}
N 500 -230 500 -100 {lab=tail2}
N 740 -230 740 -100 {lab=tail2}
N -1380 450 -1380 500 {lab=bus}
N -1060 450 -1060 500 {lab=bus}
N -1700 500 -1060 500 {lab=bus}
N -1060 500 200 500 {lab=bus}
N 200 500 200 -40 {lab=bus}
N 200 -40 200 -100 {lab=bus}
N 200 -100 220 -100 {lab=bus}
N 990 120 1600 120 {lab=la}
N 960 -130 960 -150 {lab=la}
N 1220 -130 1220 -150 {lab=la}
N 960 -150 1300 -150 {lab=la}
N 1300 -150 1300 120 {lab=la}
N 1600 120 1600 80 {lab=la}
N 1600 80 1700 80 {lab=la}
N 990 260 1360 260 {lab=lb}
N 960 410 960 380 {lab=lb}
N 1220 410 1220 380 {lab=lb}
N 960 380 1360 380 {lab=lb}
N 1360 260 1360 380 {lab=lb}
N 1360 320 2100 320 {lab=lb}
N 2100 320 2100 80 {lab=lb}
N 2100 80 2020 80 {lab=lb}
N 2520 -270 2520 210 {lab=sa}
N 2520 -200 3200 -200 {lab=sa}
N 3200 -200 3200 -300 {lab=sa}
N 3200 -300 3280 -300 {lab=sa}
N 3200 -200 3200 240 {lab=sa}
N 3200 240 3280 240 {lab=sa}
N 2680 -270 2680 210 {lab=sb}
N 2680 -240 2860 -240 {lab=sb}
N 2860 -240 2860 -300 {lab=sb}
N 2860 -300 2880 -300 {lab=sb}
N 2680 190 2860 190 {lab=sb}
N 2860 190 2860 240 {lab=sb}
N 2860 240 2880 240 {lab=sb}
N -1700 -360 -1060 -360 {lab=in0}
N -1380 -360 -1380 -330 {lab=in0}
N -1060 -360 -1060 -330 {lab=in0}
N -1700 -180 -1060 -180 {lab=in1}
N -1380 -180 -1380 -150 {lab=in1}
N -1060 -180 -1060 -150 {lab=in1}
N -1700 0 -1060 0 {lab=in2}
N -1380 0 -1380 30 {lab=in2}
N -1060 0 -1060 30 {lab=in2}
N -1700 180 -1060 180 {lab=in3}
N -1380 180 -1380 210 {lab=in3}
N -1060 180 -1060 210 {lab=in3}
N -820 -160 -420 -160 {lab=ibias}
N -740 -160 -740 -130 {lab=ibias}
N -420 -160 -420 -130 {lab=ibias}
N 20 -70 20 50 {lab=pa}
N 20 -20 400 -20 {lab=pa}
N 400 -20 400 -140 {lab=pa}
N 400 -140 700 -140 {lab=pa}
N 700 -140 700 -100 {lab=pa}
N 260 -70 260 50 {lab=pb}
N 260 -40 440 -40 {lab=pb}
N 440 -40 440 -100 {lab=pb}
N 440 -100 460 -100 {lab=pb}
N 500 -70 500 50 {lab=ra}
N 500 0 880 0 {lab=ra}
N 880 0 880 260 {lab=ra}
N 880 260 930 260 {lab=ra}
N 740 -70 740 50 {lab=rb}
N 740 20 860 20 {lab=rb}
N 860 20 860 120 {lab=rb}
N 860 120 930 120 {lab=rb}
N 1740 110 1740 160 {lab=sat}
N 1980 110 1980 160 {lab=sat}
N 1740 160 1980 160 {lab=sat}
N 1860 160 1860 210 {lab=sat}
N 1740 -70 1740 50 {lab=da}
N 1420 -270 1420 -20 {lab=da}
N 1420 -20 1740 -20 {lab=da}
N 1980 -70 1980 50 {lab=db}
N 2300 -270 2300 -20 {lab=db}
N 2300 -20 1980 -20 {lab=db}
N 3720 -270 3720 210 {lab=cmp}
N 3720 0 3860 0 {lab=cmp}
N 2920 -270 2920 -130 {lab=ps}
N 3320 -270 3320 -130 {lab=pr}
N 3920 -270 3920 210 {lab=nc_dummy}
C {devices/ipin.sym} -1700 -360 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -1700 -180 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -1700 0 0 0 {name=p3 lab=in2}
C {devices/ipin.sym} -1700 180 0 0 {name=p4 lab=in3}
C {devices/ipin.sym} -1700 500 0 0 {name=p5 lab=bus}
C {devices/ipin.sym} -1700 760 0 0 {name=p6 lab=s0}
C {devices/ipin.sym} -1700 780 0 0 {name=p7 lab=sb0}
C {devices/ipin.sym} -1700 800 0 0 {name=p8 lab=s1}
C {devices/ipin.sym} -1700 820 0 0 {name=p9 lab=sb1}
C {devices/ipin.sym} -1700 840 0 0 {name=p10 lab=s2}
C {devices/ipin.sym} -1700 860 0 0 {name=p11 lab=sb2}
C {devices/ipin.sym} -1700 880 0 0 {name=p12 lab=s3}
C {devices/ipin.sym} -1700 900 0 0 {name=p13 lab=sb3}
C {devices/ipin.sym} -1700 960 0 0 {name=p14 lab=clk}
C {devices/ipin.sym} -1700 980 0 0 {name=p15 lab=clkb}
C {devices/ipin.sym} -1700 1000 0 0 {name=p16 lab=en}
C {devices/ipin.sym} -1700 1020 0 0 {name=p17 lab=enb}
C {devices/ipin.sym} -1700 920 0 0 {name=p18 lab=az}
C {devices/ipin.sym} -1700 940 0 0 {name=p19 lab=azb}
C {devices/iopin.sym} -820 -160 0 0 {name=p20 lab=ibias}
C {devices/opin.sym} 3860 0 0 0 {name=p21 lab=cmp}
C {devices/iopin.sym} -1620 -420 0 0 {name=p22 lab=vdda}
C {devices/iopin.sym} 3600 -470 0 0 {name=p23 lab=vddl}
C {devices/iopin.sym} -1650 620 0 0 {name=p24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1400 -300 0 0 {name=MN_mux0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1040 -300 0 1 {name=MP_mux0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1400 -120 0 0 {name=MN_mux1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1040 -120 0 1 {name=MP_mux1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1400 60 0 0 {name=MN_mux2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1040 60 0 1 {name=MP_mux2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1400 240 0 0 {name=MN_mux3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1040 240 0 1 {name=MP_mux3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1400 420 0 0 {name=MN_az W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1040 420 0 1 {name=MP_az W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -100 0 1 {name=MP_en W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -760 -100 0 0 {name=MN_en W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -560 -300 0 0 {name=MP_off W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 -300 0 0 {name=MP_diode W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MP_tail1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -300 0 0 {name=MP_tail2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP_inp W=10 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -100 0 0 {name=MP_bus W=10 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 80 0 0 {name=R_a L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 80 0 0 {name=R_b L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -300 0 0 {name=MP_tail3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -300 0 0 {name=MP_tail4 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -100 0 0 {name=MP_2a W=10 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -100 0 0 {name=MP_2b W=10 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 80 0 0 {name=R_c L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 80 0 0 {name=R_d L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 120 3 0 {name=C_a model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 260 3 0 {name=C_b model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -100 0 0 {name=MN_rla W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -100 0 1 {name=MP_rla W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 440 0 0 {name=MN_rlb W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 440 0 1 {name=MP_rlb W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 240 0 0 {name=MN_clk W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 80 0 0 {name=MN_la W=1 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 80 0 1 {name=MN_lb W=1 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 -100 0 0 {name=MN_xa W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -100 0 1 {name=MN_xb W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -300 0 0 {name=MP_xa W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -300 0 1 {name=MP_xb W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -300 0 0 {name=MP_rqn W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 -300 0 1 {name=MP_rqp W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MP_rda W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 -300 0 1 {name=MP_rdb W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -300 0 0 {name=MP_ia W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 240 0 0 {name=MN_ia W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2660 -300 0 0 {name=MP_ib W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2660 240 0 0 {name=MN_ib W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -300 0 0 {name=MP_s1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -100 0 0 {name=MP_s2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 240 0 0 {name=MN_s1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 240 0 0 {name=MN_s2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -300 0 0 {name=MP_r1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -100 0 0 {name=MP_r2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 240 0 0 {name=MN_r1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3460 240 0 0 {name=MN_r2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -300 0 0 {name=MP_out W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 240 0 0 {name=MN_out W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -300 0 0 {name=MP_dum W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 240 0 0 {name=MN_dum W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1020 420 0 1 {name=l1 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l2 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l3 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l4 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1420 420 0 0 {name=l5 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l6 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 920 440 0 0 {name=l7 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} -1020 -300 0 1 {name=l8 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2180 -300 0 1 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l12 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2340 -300 0 1 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -1020 60 0 1 {name=l14 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} -1420 -300 0 0 {name=l15 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -1020 240 0 1 {name=l16 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} -1420 240 0 0 {name=l17 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -1420 -120 0 0 {name=l18 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -780 -100 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -1020 -120 0 1 {name=l21 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} -1420 60 0 0 {name=l22 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} -570 -40 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} -1210 -240 0 0 {name=l24 sig_type=std_logic lab=inp}
C {devices/lab_wire.sym} 1910 -180 0 0 {name=l25 sig_type=std_logic lab=qn}
C {devices/lab_wire.sym} 1950 -200 0 0 {name=l26 sig_type=std_logic lab=qp}
C {devices/lab_wire.sym} 3090 -40 0 0 {name=l27 sig_type=std_logic lab=q}
C {devices/lab_wire.sym} 3350 130 0 0 {name=l28 sig_type=std_logic lab=qb}
C {devices/lab_wire.sym} 50 -230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 530 -230 0 0 {name=l30 sig_type=std_logic lab=tail2}
C {devices/lab_wire.sym} 1160 120 0 0 {name=l31 sig_type=std_logic lab=la}
C {devices/lab_wire.sym} 1160 260 0 0 {name=l32 sig_type=std_logic lab=lb}
C {devices/lab_wire.sym} 2550 -200 0 0 {name=l33 sig_type=std_logic lab=sa}
C {devices/lab_wire.sym} 2830 -240 0 0 {name=l34 sig_type=std_logic lab=sb}
C {devices/lab_wire.sym} 50 -20 0 0 {name=l35 sig_type=std_logic lab=pa}
C {devices/lab_wire.sym} 410 -40 0 0 {name=l36 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 530 0 0 0 {name=l37 sig_type=std_logic lab=ra}
C {devices/lab_wire.sym} 890 120 0 0 {name=l38 sig_type=std_logic lab=rb}
C {devices/lab_wire.sym} 1770 160 0 0 {name=l39 sig_type=std_logic lab=sat}
C {devices/lab_wire.sym} 1450 -20 0 0 {name=l40 sig_type=std_logic lab=da}
C {devices/lab_wire.sym} 2270 -20 0 0 {name=l41 sig_type=std_logic lab=db}
C {devices/lab_wire.sym} 2920 -210 0 0 {name=l42 sig_type=std_logic lab=ps}
C {devices/lab_wire.sym} 3320 -210 0 0 {name=l43 sig_type=std_logic lab=pr}
C {devices/lab_wire.sym} 3920 -210 0 0 {name=l44 sig_type=std_logic lab=nc_dummy}
