v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* output_amp.sch              two-stage Miller output amplifier with trim
* ============================================================================} -40 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=inp}
C {devices/opin.sym} 1600 -600 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 -570 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -300 -540 0 0 {name=p4 lab=tb0}
C {devices/ipin.sym} -300 -510 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -300 -480 0 0 {name=p6 lab=tb1}
C {devices/ipin.sym} -300 -450 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -300 -420 0 0 {name=p8 lab=tb2}
C {devices/ipin.sym} -300 -390 0 0 {name=p9 lab=t3}
C {devices/ipin.sym} -300 -360 0 0 {name=p10 lab=tb3}
C {devices/ipin.sym} -300 -330 0 0 {name=p11 lab=t4}
C {devices/ipin.sym} -300 -300 0 0 {name=p12 lab=tb4}
C {devices/ipin.sym} -300 -270 0 0 {name=p13 lab=t5}
C {devices/ipin.sym} -300 -240 0 0 {name=p14 lab=tb5}
C {devices/iopin.sym} 1600 -570 0 0 {name=p15 lab=ibias}
C {devices/ipin.sym} 1600 -480 0 0 {name=p18 lab=nref}
C {devices/iopin.sym} 1600 -540 0 0 {name=p16 lab=vdda}
C {devices/iopin.sym} 1600 -510 0 0 {name=p17 lab=vss}
T {bias} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1500 -300 0 0 {name=MB0 L=2 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -270 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -1520 -300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -1480 -330 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} -1480 -300 0 0 {name=l4 lab=vdda}
T {8 units, 10 uA diode} -1440 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=MT L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l40 lab=vdda}
T {tail 23 uA, headroom at ss} 260 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1500 -120 0 0 {name=MNR0 L=8 W=2 nf=1 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -1480 -150 0 0 {name=l41 lab=nref}
C {devices/lab_pin.sym} -1520 -120 0 0 {name=l42 lab=nref}
C {devices/lab_pin.sym} -1480 -90 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} -1480 -120 0 0 {name=l44 lab=vss}
T {trim reference, unit instances} -1440 -100 0 0 0.15 0.15 {}
T {input pair} 700 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -300 0 0 {name=R1 L=5.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l117 lab=tail}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l118 lab=s1}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l119 lab=vss}
T {sets trim step with Iu} 740 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -300 0 0 {name=R2 L=5.15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l120 lab=tail}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l121 lab=s2}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l122 lab=vss}
T {matches R1} 940 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -180 0 0 {name=M1 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l123 lab=d1}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l124 lab=inp}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l125 lab=s1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l126 lab=s1}
T {weak inversion, well on source} 760 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -180 0 0 {name=M2 L=1 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l127 lab=d2}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l128 lab=out}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l129 lab=s2}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l130 lab=s2}
T {matches M1} 960 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -60 0 0 {name=MC1 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l131 lab=n2}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l132 lab=cg}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l133 lab=d1}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l134 lab=d1}
T {wide cascode, low Vsg} 760 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -60 0 0 {name=MC2 L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l135 lab=n1}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l136 lab=cg}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l137 lab=d2}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l138 lab=d2}
T {matches MC1} 960 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -180 0 0 {name=MCD L=1.8 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l139 lab=cg}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l140 lab=cg}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l141 lab=tail}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l142 lab=tail}
T {cascode gate follows tail, L sets Vsd of M1} 1160 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=MCS L=8 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l143 lab=cg}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l144 lab=nref}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l146 lab=vss}
T {2 uA level shift} 1160 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=M3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l147 lab=n1}
C {devices/lab_pin.sym} 880 100 0 0 {name=l148 lab=n1}
C {devices/lab_pin.sym} 920 130 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 920 100 0 0 {name=l150 lab=vss}
T {mirror load, area sets most of the offset} 960 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l151 lab=n2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l152 lab=n1}
C {devices/lab_pin.sym} 720 130 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l154 lab=vss}
T {matches M3} 760 120 0 0 0.15 0.15 {}
T {output stage} 1300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=M7 L=2 W=116 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l155 lab=out}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l156 lab=ibias}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l157 lab=vdda}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l158 lab=vdda}
T {69 uA pull-up, slew at ss} 1360 -280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=M6 L=1 W=67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l159 lab=out}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l160 lab=n2}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l162 lab=vss}
T {same density as M4} 1360 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -100 0 0 {name=RZ L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l163 lab=n2}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l164 lab=nz}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l165 lab=vss}
T {nulls right-half-plane zero} 1540 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 40 0 0 {name=CC model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l166 lab=out}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l167 lab=nz}
T {Miller, sets unity-gain frequency} 1540 60 0 0 0.15 0.15 {}
T {trim, code 32 is zero} 0 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=MU0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l168 lab=k0}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l169 lab=nref}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 420 0 0 {name=MA0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l172 lab=k0}
C {devices/lab_pin.sym} -20 420 0 0 {name=l173 lab=tb0}
C {devices/lab_pin.sym} 20 390 0 0 {name=l174 lab=s1}
C {devices/lab_pin.sym} 20 420 0 0 {name=l175 lab=vdda}
T {steers to s1} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 420 0 0 {name=MP0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 0 {name=l176 lab=k0}
C {devices/lab_pin.sym} 80 420 0 0 {name=l177 lab=t0}
C {devices/lab_pin.sym} 120 390 0 0 {name=l178 lab=s2}
C {devices/lab_pin.sym} 120 420 0 0 {name=l179 lab=vdda}
T {steers to s2} 160 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 300 0 0 {name=MU1 L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 270 0 0 {name=l180 lab=k1}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l181 lab=nref}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 420 0 0 {name=MA1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l188 lab=k1}
C {devices/lab_pin.sym} 180 420 0 0 {name=l189 lab=tb1}
C {devices/lab_pin.sym} 220 390 0 0 {name=l190 lab=s1}
C {devices/lab_pin.sym} 220 420 0 0 {name=l191 lab=vdda}
T {steers to s1} 260 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 420 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l192 lab=k1}
C {devices/lab_pin.sym} 280 420 0 0 {name=l193 lab=t1}
C {devices/lab_pin.sym} 320 390 0 0 {name=l194 lab=s2}
C {devices/lab_pin.sym} 320 420 0 0 {name=l195 lab=vdda}
T {steers to s2} 360 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 300 0 0 {name=MU3 L=8 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l196 lab=k2}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l197 lab=nref}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2300 300 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 420 0 0 {name=MA2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l212 lab=k2}
C {devices/lab_pin.sym} 380 420 0 0 {name=l213 lab=tb2}
C {devices/lab_pin.sym} 420 390 0 0 {name=l214 lab=s1}
C {devices/lab_pin.sym} 420 420 0 0 {name=l215 lab=vdda}
T {steers to s1} 460 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 420 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=l216 lab=k2}
C {devices/lab_pin.sym} 480 420 0 0 {name=l217 lab=t2}
C {devices/lab_pin.sym} 520 390 0 0 {name=l218 lab=s2}
C {devices/lab_pin.sym} 520 420 0 0 {name=l219 lab=vdda}
T {steers to s2} 560 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2920 300 0 0 {name=MU7 L=8 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2940 270 0 0 {name=l220 lab=k3}
C {devices/lab_pin.sym} 2900 300 0 0 {name=l221 lab=nref}
C {devices/lab_pin.sym} 2940 330 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 2940 300 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 420 0 0 {name=MA3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 0 {name=l252 lab=k3}
C {devices/lab_pin.sym} 580 420 0 0 {name=l253 lab=tb3}
C {devices/lab_pin.sym} 620 390 0 0 {name=l254 lab=s1}
C {devices/lab_pin.sym} 620 420 0 0 {name=l255 lab=vdda}
T {steers to s1} 660 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 420 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l256 lab=k3}
C {devices/lab_pin.sym} 680 420 0 0 {name=l257 lab=t3}
C {devices/lab_pin.sym} 720 390 0 0 {name=l258 lab=s2}
C {devices/lab_pin.sym} 720 420 0 0 {name=l259 lab=vdda}
T {steers to s2} 760 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 300 0 0 {name=MU15 L=8 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 270 0 0 {name=l260 lab=k4}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l261 lab=nref}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 420 0 0 {name=MA4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l324 lab=k4}
C {devices/lab_pin.sym} 780 420 0 0 {name=l325 lab=tb4}
C {devices/lab_pin.sym} 820 390 0 0 {name=l326 lab=s1}
C {devices/lab_pin.sym} 820 420 0 0 {name=l327 lab=vdda}
T {steers to s1} 860 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 420 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 0 {name=l328 lab=k4}
C {devices/lab_pin.sym} 880 420 0 0 {name=l329 lab=t4}
C {devices/lab_pin.sym} 920 390 0 0 {name=l330 lab=s2}
C {devices/lab_pin.sym} 920 420 0 0 {name=l331 lab=vdda}
T {steers to s2} 960 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 460 0 0 {name=MU31 L=8 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 430 0 0 {name=l332 lab=k5}
C {devices/lab_pin.sym} 4180 460 0 0 {name=l333 lab=nref}
C {devices/lab_pin.sym} 4220 490 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 4220 460 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 420 0 0 {name=MA5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l460 lab=k5}
C {devices/lab_pin.sym} 980 420 0 0 {name=l461 lab=tb5}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l462 lab=s1}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l463 lab=vdda}
T {steers to s1} 1060 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 420 0 0 {name=MP5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l464 lab=k5}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l465 lab=t5}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l466 lab=s2}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l467 lab=vdda}
T {steers to s2} 1160 440 0 0 0.15 0.15 {}
T {unit array, one instance a unit, one bin} 1800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 700 0 0 {name=MUF L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l468 lab=kf}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l469 lab=nref}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l470 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l471 lab=vss}
T {fixed unit, centres code 32} 1260 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 420 0 0 {name=MPF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l472 lab=kf}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l473 lab=vss}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l474 lab=s2}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l475 lab=vdda}
T {always on, matches switches} 1360 440 0 0 0.15 0.15 {}
