v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* level_shifter.sch           DCVSL from vddl to vdda, buffered
* ============================================================================} -440 -420 0 0 0.3 0.3 {font=monospace}
T {vddl complement of in} -270 -40 0 0 0.2 0.2 {}
T {2.8x the pull-up at ss, 3.6 V} -30 120 0 0 0.2 0.2 {}
T {long L limits the pull-up} -30 -40 0 0 0.2 0.2 {}
T {strong NMOS meets the slow rising edge} 410 120 0 0 0.2 0.2 {}
T {mirror of the out buffer} 730 120 0 0 0.2 0.2 {}
N -280 -110 -280 -200 {lab=vddl}
N -280 -80 -280 -200 {lab=vddl}
N -440 -200 -280 -200 {lab=vddl}
N -40 -110 -40 -260 {lab=vdda}
N -40 -80 -40 -260 {lab=vdda}
N 180 -110 180 -260 {lab=vdda}
N 180 -80 180 -260 {lab=vdda}
N 400 -110 400 -260 {lab=vdda}
N 400 -80 400 -260 {lab=vdda}
N 720 -110 720 -260 {lab=vdda}
N 720 -80 720 -260 {lab=vdda}
N -440 -260 -40 -260 {lab=vdda}
N -40 -260 180 -260 {lab=vdda}
N 180 -260 400 -260 {lab=vdda}
N 400 -260 720 -260 {lab=vdda}
N -280 110 -280 200 {lab=vss}
N -280 80 -280 200 {lab=vss}
N -40 110 -40 200 {lab=vss}
N -40 80 -40 200 {lab=vss}
N 180 110 180 200 {lab=vss}
N 180 80 180 200 {lab=vss}
N 400 110 400 200 {lab=vss}
N 400 80 400 200 {lab=vss}
N 720 110 720 200 {lab=vss}
N 720 80 720 200 {lab=vss}
N -440 200 -280 200 {lab=vss}
N -280 200 -40 200 {lab=vss}
N -40 200 180 200 {lab=vss}
N 180 200 400 200 {lab=vss}
N 400 200 720 200 {lab=vss}
N -40 -50 -40 50 {lab=xb}
N -40 0 360 0 {lab=xb}
N 100 0 100 -80 {lab=xb}
N 100 -80 140 -80 {lab=xb}
N 360 -80 360 80 {lab=xb}
N 180 -50 180 50 {lab=x}
N 180 -20 -100 -20 {lab=x}
N -100 -20 -100 -80 {lab=x}
N -100 -80 -80 -80 {lab=x}
N 180 30 680 30 {lab=x}
N 680 -80 680 80 {lab=x}
N -320 -80 -320 140 {lab=in}
N -440 0 -320 0 {lab=in}
N -320 140 -100 140 {lab=in}
N -100 140 -100 80 {lab=in}
N -100 80 -80 80 {lab=in}
N -280 -50 -280 50 {lab=inb}
N -280 20 120 20 {lab=inb}
N 120 20 120 80 {lab=inb}
N 120 80 140 80 {lab=inb}
N 400 -50 400 50 {lab=out}
N 400 -30 500 -30 {lab=out}
N 720 -50 720 50 {lab=outb}
N 720 -30 820 -30 {lab=outb}
C {devices/ipin.sym} -440 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 500 -30 0 0 {name=p2 lab=out}
C {devices/opin.sym} 820 -30 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} -440 -200 0 0 {name=p4 lab=vddl}
C {devices/iopin.sym} -440 -260 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -440 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -80 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 80 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -60 80 0 0 {name=M3 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 80 0 0 {name=M4 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -60 -80 0 0 {name=M5 W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -80 0 0 {name=M6 W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -80 0 0 {name=M7 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 80 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -80 0 0 {name=M9 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 80 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} -90 -20 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} -230 20 0 0 {name=l3 sig_type=std_logic lab=inb}
