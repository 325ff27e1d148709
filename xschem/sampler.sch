v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* sampler.sch                 dual hold capacitors with switches and 2:1 mux
* ============================================================================} -400 -560 0 0 0.3 0.3 {}
T {hold X} 0 -360 0 0 0.25 0.25 {}
T {Ron x Cs below 8 ns at ss} 30 -200 0 0 0.15 0.15 {}
T {over half size, bus takes less charge} 230 -200 0 0 0.15 0.15 {}
T {5 pF as four 23 um by 27.2 um units, two columns} 150 -60 0 0 0.15 0.15 {}
T {minimum size, gate node junctions} 30 100 0 0 0.15 0.15 {}
T {full size on hold side, cancels turn-on} 230 100 0 0 0.15 0.15 {}
T {hold Y} 500 -360 0 0 0.25 0.25 {}
T {Ron x Cs below 8 ns at ss} 530 -200 0 0 0.15 0.15 {}
T {over half size, bus takes less charge} 730 -200 0 0 0.15 0.15 {}
T {5 pF as four 23 um by 27.2 um units, two columns} 650 -60 0 0 0.15 0.15 {}
T {minimum size, gate node junctions} 530 100 0 0 0.15 0.15 {}
T {full size on hold side, cancels turn-on} 730 100 0 0 0.15 0.15 {}
N 20 -240 130 -240 {lab=vss}
N 130 -240 130 300 {lab=vss}
N 220 -240 330 -240 {lab=vss}
N 330 -240 330 300 {lab=vss}
N 120 -70 120 300 {lab=vss}
N 20 60 130 60 {lab=vss}
N 130 60 130 300 {lab=vss}
N 220 60 330 60 {lab=vss}
N 330 60 330 300 {lab=vss}
N 520 -240 630 -240 {lab=vss}
N 630 -240 630 300 {lab=vss}
N 720 -240 830 -240 {lab=vss}
N 830 -240 830 300 {lab=vss}
N 620 -70 620 300 {lab=vss}
N 520 60 630 60 {lab=vss}
N 630 60 630 300 {lab=vss}
N 720 60 830 60 {lab=vss}
N 830 60 830 300 {lab=vss}
N -380 300 120 300 {lab=vss}
N 120 300 130 300 {lab=vss}
N 130 300 330 300 {lab=vss}
N 330 300 620 300 {lab=vss}
N 620 300 630 300 {lab=vss}
N 630 300 830 300 {lab=vss}
N 160 -270 160 90 {lab=cx}
N 20 -210 160 -210 {lab=cx}
N 20 30 160 30 {lab=cx}
N 120 -130 160 -130 {lab=cx}
N 220 -270 160 -270 {lab=cx}
N 220 -210 160 -210 {lab=cx}
N 220 30 160 30 {lab=cx}
N 220 90 160 90 {lab=cx}
N 660 -270 660 90 {lab=cy}
N 520 -210 660 -210 {lab=cy}
N 520 30 660 30 {lab=cy}
N 620 -130 660 -130 {lab=cy}
N 720 -270 660 -270 {lab=cy}
N 720 -210 660 -210 {lab=cy}
N 720 30 660 30 {lab=cy}
N 720 90 660 90 {lab=cy}
N -380 -300 520 -300 {lab=bus}
N 20 -270 20 -300 {lab=bus}
N 520 -270 520 -300 {lab=bus}
N 20 120 1000 120 {lab=gate}
N 20 90 20 120 {lab=gate}
N 520 90 520 120 {lab=gate}
N 1000 160 1000 120 {lab=gate}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=bus}
C {devices/ipin.sym} -380 -440 0 0 {name=p2 lab=sx}
C {devices/ipin.sym} -380 -410 0 0 {name=p3 lab=sxb}
C {devices/ipin.sym} -380 -380 0 0 {name=p4 lab=sy}
C {devices/ipin.sym} -380 -350 0 0 {name=p5 lab=syb}
C {devices/ipin.sym} -380 150 0 0 {name=p6 lab=mx}
C {devices/ipin.sym} -380 180 0 0 {name=p7 lab=mxb}
C {devices/ipin.sym} -380 210 0 0 {name=p8 lab=my}
C {devices/ipin.sym} -380 240 0 0 {name=p9 lab=myb}
C {devices/opin.sym} 1000 160 0 0 {name=p10 lab=gate}
C {devices/iopin.sym} -380 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=MSX L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -240 0 0 {name=MDX L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -100 0 0 {name=CX model=cap_mim_m3_1 W=23 L=27.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MMX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 0 {name=MNX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -240 0 0 {name=MSY L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -240 0 0 {name=MDY L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -100 0 0 {name=CY model=cap_mim_m3_1 W=23 L=27.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 60 0 0 {name=MMY L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 60 0 0 {name=MNY L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 60 0 0 {name=l1 sig_type=std_logic lab=myb}
C {devices/lab_pin.sym} 480 60 0 0 {name=l2 sig_type=std_logic lab=my}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l3 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l4 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l5 sig_type=std_logic lab=sxb}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=mx}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l7 sig_type=std_logic lab=syb}
C {devices/lab_pin.sym} 180 60 0 0 {name=l8 sig_type=std_logic lab=mxb}
C {devices/lab_wire.sym} 50 -210 0 0 {name=l9 sig_type=std_logic lab=cx}
C {devices/lab_wire.sym} 550 -210 0 0 {name=l10 sig_type=std_logic lab=cy}
