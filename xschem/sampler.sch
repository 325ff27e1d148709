v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* sampler.sch                 dual hold capacitors with switches and 2:1 mux
* ============================================================================} -40 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -560 0 0 {name=p1 lab=bus}
C {devices/ipin.sym} -200 -530 0 0 {name=p2 lab=sx}
C {devices/ipin.sym} -200 -500 0 0 {name=p3 lab=sxb}
C {devices/ipin.sym} -200 -470 0 0 {name=p4 lab=sy}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=syb}
C {devices/ipin.sym} -200 -410 0 0 {name=p6 lab=mx}
C {devices/ipin.sym} -200 -380 0 0 {name=p7 lab=mxb}
C {devices/ipin.sym} -200 -350 0 0 {name=p8 lab=my}
C {devices/ipin.sym} -200 -320 0 0 {name=p9 lab=myb}
C {devices/opin.sym} 900 -560 0 0 {name=p10 lab=gate}
C {devices/iopin.sym} 900 -500 0 0 {name=p11 lab=vss}
T {hold X} 0 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MSX L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=bus}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=sx}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=cx}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {Ron x Cs below 8 ns at ss} 60 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MDX L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=cx}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=sxb}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 lab=cx}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=vss}
T {over half size, bus takes less charge} 260 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CX model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l9 lab=cx}
C {devices/lab_pin.sym} 100 30 0 0 {name=l10 lab=vss}
T {5 pF as four 25 um units for the common-centroid array} 140 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MMX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=cx}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=mx}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
T {minimum size, gate node junctions} 60 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MNX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l15 lab=cx}
C {devices/lab_pin.sym} 180 200 0 0 {name=l16 lab=mxb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l17 lab=cx}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 lab=vss}
T {full size on hold side, cancels turn-on} 260 220 0 0 0.15 0.15 {}
T {hold Y} 500 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=MSY L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l19 lab=bus}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l20 lab=sy}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l21 lab=cy}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l22 lab=vss}
T {Ron x Cs below 8 ns at ss} 560 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=MDY L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l23 lab=cy}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l24 lab=syb}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l25 lab=cy}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l26 lab=vss}
T {over half size, bus takes less charge} 760 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CY model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l27 lab=cy}
C {devices/lab_pin.sym} 600 30 0 0 {name=l28 lab=vss}
T {5 pF as four 25 um units for the common-centroid array} 640 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MMY L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 lab=cy}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=my}
C {devices/lab_pin.sym} 520 230 0 0 {name=l31 lab=gate}
C {devices/lab_pin.sym} 520 200 0 0 {name=l32 lab=vss}
T {minimum size, gate node junctions} 560 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=MNY L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l33 lab=cy}
C {devices/lab_pin.sym} 680 200 0 0 {name=l34 lab=myb}
C {devices/lab_pin.sym} 720 230 0 0 {name=l35 lab=cy}
C {devices/lab_pin.sym} 720 200 0 0 {name=l36 lab=vss}
T {full size on hold side, cancels turn-on} 760 220 0 0 0.15 0.15 {}
