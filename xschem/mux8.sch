v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* mux8.sch                    one-hot 8:1 transmission-gate mux
* ============================================================================} -300 -300 0 0 0.3 0.3 {}
T {small, junctions load taps} 40 -120 0 0 0.15 0.15 {}
T {helps near 1.3 V} 240 -120 0 0 0.15 0.15 {}
N 340 0 210 0 {lab=vdda}
N 210 0 210 -160 {lab=vdda}
N 340 180 210 180 {lab=vdda}
N 210 180 210 -160 {lab=vdda}
N 340 360 210 360 {lab=vdda}
N 210 360 210 -160 {lab=vdda}
N 340 540 210 540 {lab=vdda}
N 210 540 210 -160 {lab=vdda}
N 340 720 210 720 {lab=vdda}
N 210 720 210 -160 {lab=vdda}
N 340 900 210 900 {lab=vdda}
N 210 900 210 -160 {lab=vdda}
N 340 1080 210 1080 {lab=vdda}
N 210 1080 210 -160 {lab=vdda}
N 340 1260 210 1260 {lab=vdda}
N 210 1260 210 -160 {lab=vdda}
N -240 -160 210 -160 {lab=vdda}
N 20 0 150 0 {lab=vss}
N 150 0 150 1420 {lab=vss}
N 20 180 150 180 {lab=vss}
N 150 180 150 1420 {lab=vss}
N 20 360 150 360 {lab=vss}
N 150 360 150 1420 {lab=vss}
N 20 540 150 540 {lab=vss}
N 150 540 150 1420 {lab=vss}
N 20 720 150 720 {lab=vss}
N 150 720 150 1420 {lab=vss}
N 20 900 150 900 {lab=vss}
N 150 900 150 1420 {lab=vss}
N 20 1080 150 1080 {lab=vss}
N 150 1080 150 1420 {lab=vss}
N 20 1260 150 1260 {lab=vss}
N 150 1260 150 1420 {lab=vss}
N -240 1420 150 1420 {lab=vss}
N 20 30 20 60 {lab=out}
N 20 210 20 240 {lab=out}
N 20 390 20 420 {lab=out}
N 20 570 20 600 {lab=out}
N 20 750 20 780 {lab=out}
N 20 930 20 960 {lab=out}
N 20 1110 20 1140 {lab=out}
N 20 1290 20 1320 {lab=out}
N 340 30 340 60 {lab=out}
N 340 210 340 240 {lab=out}
N 340 390 340 420 {lab=out}
N 340 570 340 600 {lab=out}
N 340 750 340 780 {lab=out}
N 340 930 340 960 {lab=out}
N 340 1110 340 1140 {lab=out}
N 340 1290 340 1320 {lab=out}
N 20 60 520 60 {lab=out}
N 20 240 520 240 {lab=out}
N 20 420 520 420 {lab=out}
N 20 600 520 600 {lab=out}
N 20 780 520 780 {lab=out}
N 20 960 520 960 {lab=out}
N 20 1140 520 1140 {lab=out}
N 20 1320 520 1320 {lab=out}
N 520 60 520 1320 {lab=out}
N 520 600 640 600 {lab=out}
N -240 -60 340 -60 {lab=in0}
N 20 -60 20 -30 {lab=in0}
N 340 -60 340 -30 {lab=in0}
N -240 120 340 120 {lab=in1}
N 20 120 20 150 {lab=in1}
N 340 120 340 150 {lab=in1}
N -240 300 340 300 {lab=in2}
N 20 300 20 330 {lab=in2}
N 340 300 340 330 {lab=in2}
N -240 480 340 480 {lab=in3}
N 20 480 20 510 {lab=in3}
N 340 480 340 510 {lab=in3}
N -240 660 340 660 {lab=in4}
N 20 660 20 690 {lab=in4}
N 340 660 340 690 {lab=in4}
N -240 840 340 840 {lab=in5}
N 20 840 20 870 {lab=in5}
N 340 840 340 870 {lab=in5}
N -240 1020 340 1020 {lab=in6}
N 20 1020 20 1050 {lab=in6}
N 340 1020 340 1050 {lab=in6}
N -240 1200 340 1200 {lab=in7}
N 20 1200 20 1230 {lab=in7}
N 340 1200 340 1230 {lab=in7}
C {devices/ipin.sym} -240 -60 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -240 120 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -240 300 0 0 {name=p3 lab=in2}
C {devices/ipin.sym} -240 480 0 0 {name=p4 lab=in3}
C {devices/ipin.sym} -240 660 0 0 {name=p5 lab=in4}
C {devices/ipin.sym} -240 840 0 0 {name=p6 lab=in5}
C {devices/ipin.sym} -240 1020 0 0 {name=p7 lab=in6}
C {devices/ipin.sym} -240 1200 0 0 {name=p8 lab=in7}
C {devices/ipin.sym} -240 1500 0 0 {name=p9 lab=s0}
C {devices/ipin.sym} -240 1520 0 0 {name=p10 lab=s1}
C {devices/ipin.sym} -240 1540 0 0 {name=p11 lab=s2}
C {devices/ipin.sym} -240 1560 0 0 {name=p12 lab=s3}
C {devices/ipin.sym} -240 1580 0 0 {name=p13 lab=s4}
C {devices/ipin.sym} -240 1600 0 0 {name=p14 lab=s5}
C {devices/ipin.sym} -240 1620 0 0 {name=p15 lab=s6}
C {devices/ipin.sym} -240 1640 0 0 {name=p16 lab=s7}
C {devices/ipin.sym} -240 1680 0 0 {name=p17 lab=sb0}
C {devices/ipin.sym} -240 1700 0 0 {name=p18 lab=sb1}
C {devices/ipin.sym} -240 1720 0 0 {name=p19 lab=sb2}
C {devices/ipin.sym} -240 1740 0 0 {name=p20 lab=sb3}
C {devices/ipin.sym} -240 1760 0 0 {name=p21 lab=sb4}
C {devices/ipin.sym} -240 1780 0 0 {name=p22 lab=sb5}
C {devices/ipin.sym} -240 1800 0 0 {name=p23 lab=sb6}
C {devices/ipin.sym} -240 1820 0 0 {name=p24 lab=sb7}
C {devices/opin.sym} 640 600 0 0 {name=p25 lab=out}
C {devices/iopin.sym} -240 -160 0 0 {name=p26 lab=vdda}
C {devices/iopin.sym} -240 1420 0 0 {name=p27 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 2 0 {name=MP0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 180 2 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 360 2 0 {name=MP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 540 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 540 2 0 {name=MP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 720 2 0 {name=MP4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MN5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 900 2 0 {name=MP5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1080 0 0 {name=MN6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1080 2 0 {name=MP6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1260 0 0 {name=MN7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1260 2 0 {name=MP7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l1 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 380 360 0 1 {name=l2 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} -20 360 0 0 {name=l3 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 380 720 0 1 {name=l4 sig_type=std_logic lab=sb4}
C {devices/lab_pin.sym} -20 180 0 0 {name=l5 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l7 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 380 1260 0 1 {name=l8 sig_type=std_logic lab=sb7}
C {devices/lab_pin.sym} 380 180 0 1 {name=l9 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 380 900 0 1 {name=l10 sig_type=std_logic lab=sb5}
C {devices/lab_pin.sym} 380 0 0 1 {name=l11 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l12 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 380 1080 0 1 {name=l13 sig_type=std_logic lab=sb6}
C {devices/lab_pin.sym} -20 540 0 0 {name=l14 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 380 540 0 1 {name=l15 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l16 sig_type=std_logic lab=s6}
