v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* clock_delay.sch             kit delay chain from clk to clk_late
* ============================================================================} -200 -300 0 0 0.3 0.3 {font=monospace}
T {Three delay buffers, each slowed by a MIM load, stand in place of a long
chain of bare ones, because every bare stage adds sharp edges that the
slice bench must resolve.} -200 -200 0 0 0.2 0.2 {}
T {restores a sharp edge} 600 40 0 0 0.2 0.2 {}
T {about 130 fF, 1.3 ns a stage} 100 150 0 0 0.2 0.2 {}
N 80 130 80 200 {lab=vss}
N 280 130 280 200 {lab=vss}
N 480 130 480 200 {lab=vss}
N -160 200 80 200 {lab=vss}
N 80 200 280 200 {lab=vss}
N 280 200 480 200 {lab=vss}
N 40 0 160 0 {lab=tap1}
N 80 70 80 0 {lab=tap1}
N 240 0 360 0 {lab=tap2}
N 280 70 280 0 {lab=tap2}
N 440 0 600 0 {lab=tap3}
N 480 70 480 0 {lab=tap3}
N -160 0 -40 0 {lab=clk}
N 680 0 800 0 {lab=clk_late}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 800 0 0 0 {name=p2 lab=clk_late}
C {devices/iopin.sym} -160 -60 0 0 {name=p3 lab=vddl}
C {devices/iopin.sym} -160 200 0 0 {name=p4 lab=vss}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vddl VPWR=vddl prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vddl VPWR=vddl prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vddl VPWR=vddl prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/clkbuf_1.sym} 640 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vddl VPWR=vddl prefix=sky130_fd_sc_hd__ }
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 100 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 100 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 100 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 70 0 0 0 {name=l1 sig_type=std_logic lab=tap1}
C {devices/lab_wire.sym} 270 0 0 0 {name=l2 sig_type=std_logic lab=tap2}
C {devices/lab_wire.sym} 570 0 0 0 {name=l3 sig_type=std_logic lab=tap3}
