v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* rstring.sch                 tapped 64-unit reference string
* ============================================================================} -300 -1600 0 0 0.3 0.3 {}
T {0.8 kOhm, so that a mid-scale tap settles within one slot} -100 -1400 0 0 0.15 0.15 {}
N 120 0 120 200 {lab=vss}
N 120 -80 120 200 {lab=vss}
N 120 -160 120 200 {lab=vss}
N 120 -240 120 200 {lab=vss}
N 120 -320 120 200 {lab=vss}
N 120 -400 120 200 {lab=vss}
N 120 -480 120 200 {lab=vss}
N 120 -560 120 200 {lab=vss}
N 120 -640 120 200 {lab=vss}
N 120 -720 120 200 {lab=vss}
N 120 -800 120 200 {lab=vss}
N 120 -880 120 200 {lab=vss}
N 120 -960 120 200 {lab=vss}
N 120 -1040 120 200 {lab=vss}
N 120 -1120 120 200 {lab=vss}
N 120 -1200 120 200 {lab=vss}
N 600 -1200 600 200 {lab=vss}
N 600 -1120 600 200 {lab=vss}
N 600 -1040 600 200 {lab=vss}
N 600 -960 600 200 {lab=vss}
N 600 -880 600 200 {lab=vss}
N 600 -800 600 200 {lab=vss}
N 600 -720 600 200 {lab=vss}
N 600 -640 600 200 {lab=vss}
N 600 -560 600 200 {lab=vss}
N 600 -480 600 200 {lab=vss}
N 600 -400 600 200 {lab=vss}
N 600 -320 600 200 {lab=vss}
N 600 -240 600 200 {lab=vss}
N 600 -160 600 200 {lab=vss}
N 600 -80 600 200 {lab=vss}
N 600 0 600 200 {lab=vss}
N 1080 0 1080 200 {lab=vss}
N 1080 -80 1080 200 {lab=vss}
N 1080 -160 1080 200 {lab=vss}
N 1080 -240 1080 200 {lab=vss}
N 1080 -320 1080 200 {lab=vss}
N 1080 -400 1080 200 {lab=vss}
N 1080 -480 1080 200 {lab=vss}
N 1080 -560 1080 200 {lab=vss}
N 1080 -640 1080 200 {lab=vss}
N 1080 -720 1080 200 {lab=vss}
N 1080 -800 1080 200 {lab=vss}
N 1080 -880 1080 200 {lab=vss}
N 1080 -960 1080 200 {lab=vss}
N 1080 -1040 1080 200 {lab=vss}
N 1080 -1120 1080 200 {lab=vss}
N 1080 -1200 1080 200 {lab=vss}
N 1560 -1200 1560 200 {lab=vss}
N 1560 -1120 1560 200 {lab=vss}
N 1560 -1040 1560 200 {lab=vss}
N 1560 -960 1560 200 {lab=vss}
N 1560 -880 1560 200 {lab=vss}
N 1560 -800 1560 200 {lab=vss}
N 1560 -720 1560 200 {lab=vss}
N 1560 -640 1560 200 {lab=vss}
N 1560 -560 1560 200 {lab=vss}
N 1560 -480 1560 200 {lab=vss}
N 1560 -400 1560 200 {lab=vss}
N 1560 -320 1560 200 {lab=vss}
N 1560 -240 1560 200 {lab=vss}
N 1560 -160 1560 200 {lab=vss}
N 1560 -80 1560 200 {lab=vss}
N 1560 0 1560 200 {lab=vss}
N -260 200 120 200 {lab=vss}
N 120 200 600 200 {lab=vss}
N 600 200 1080 200 {lab=vss}
N 1080 200 1560 200 {lab=vss}
N 100 30 100 70 {lab=t0}
N 100 70 170 70 {lab=t0}
N 100 -30 100 -50 {lab=t1}
N 100 -40 170 -40 {lab=t1}
N 100 -110 100 -130 {lab=t2}
N 100 -120 170 -120 {lab=t2}
N 100 -190 100 -210 {lab=t3}
N 100 -200 170 -200 {lab=t3}
N 100 -270 100 -290 {lab=t4}
N 100 -280 170 -280 {lab=t4}
N 100 -350 100 -370 {lab=t5}
N 100 -360 170 -360 {lab=t5}
N 100 -430 100 -450 {lab=t6}
N 100 -440 170 -440 {lab=t6}
N 100 -510 100 -530 {lab=t7}
N 100 -520 170 -520 {lab=t7}
N 100 -590 100 -610 {lab=t8}
N 100 -600 170 -600 {lab=t8}
N 100 -670 100 -690 {lab=t9}
N 100 -680 170 -680 {lab=t9}
N 100 -750 100 -770 {lab=t10}
N 100 -760 170 -760 {lab=t10}
N 100 -830 100 -850 {lab=t11}
N 100 -840 170 -840 {lab=t11}
N 100 -910 100 -930 {lab=t12}
N 100 -920 170 -920 {lab=t12}
N 100 -990 100 -1010 {lab=t13}
N 100 -1000 170 -1000 {lab=t13}
N 100 -1070 100 -1090 {lab=t14}
N 100 -1080 170 -1080 {lab=t14}
N 100 -1150 100 -1170 {lab=t15}
N 100 -1160 170 -1160 {lab=t15}
N 100 -1230 580 -1230 {lab=t16}
N 340 -1230 340 -1270 {lab=t16}
N 580 -1170 580 -1150 {lab=t17}
N 580 -1160 650 -1160 {lab=t17}
N 580 -1090 580 -1070 {lab=t18}
N 580 -1080 650 -1080 {lab=t18}
N 580 -1010 580 -990 {lab=t19}
N 580 -1000 650 -1000 {lab=t19}
N 580 -930 580 -910 {lab=t20}
N 580 -920 650 -920 {lab=t20}
N 580 -850 580 -830 {lab=t21}
N 580 -840 650 -840 {lab=t21}
N 580 -770 580 -750 {lab=t22}
N 580 -760 650 -760 {lab=t22}
N 580 -690 580 -670 {lab=t23}
N 580 -680 650 -680 {lab=t23}
N 580 -610 580 -590 {lab=t24}
N 580 -600 650 -600 {lab=t24}
N 580 -530 580 -510 {lab=t25}
N 580 -520 650 -520 {lab=t25}
N 580 -450 580 -430 {lab=t26}
N 580 -440 650 -440 {lab=t26}
N 580 -370 580 -350 {lab=t27}
N 580 -360 650 -360 {lab=t27}
N 580 -290 580 -270 {lab=t28}
N 580 -280 650 -280 {lab=t28}
N 580 -210 580 -190 {lab=t29}
N 580 -200 650 -200 {lab=t29}
N 580 -130 580 -110 {lab=t30}
N 580 -120 650 -120 {lab=t30}
N 580 -50 580 -30 {lab=t31}
N 580 -40 650 -40 {lab=t31}
N 580 30 1060 30 {lab=t32}
N 820 30 820 70 {lab=t32}
N 1060 -30 1060 -50 {lab=t33}
N 1060 -40 1130 -40 {lab=t33}
N 1060 -110 1060 -130 {lab=t34}
N 1060 -120 1130 -120 {lab=t34}
N 1060 -190 1060 -210 {lab=t35}
N 1060 -200 1130 -200 {lab=t35}
N 1060 -270 1060 -290 {lab=t36}
N 1060 -280 1130 -280 {lab=t36}
N 1060 -350 1060 -370 {lab=t37}
N 1060 -360 1130 -360 {lab=t37}
N 1060 -430 1060 -450 {lab=t38}
N 1060 -440 1130 -440 {lab=t38}
N 1060 -510 1060 -530 {lab=t39}
N 1060 -520 1130 -520 {lab=t39}
N 1060 -590 1060 -610 {lab=t40}
N 1060 -600 1130 -600 {lab=t40}
N 1060 -670 1060 -690 {lab=t41}
N 1060 -680 1130 -680 {lab=t41}
N 1060 -750 1060 -770 {lab=t42}
N 1060 -760 1130 -760 {lab=t42}
N 1060 -830 1060 -850 {lab=t43}
N 1060 -840 1130 -840 {lab=t43}
N 1060 -910 1060 -930 {lab=t44}
N 1060 -920 1130 -920 {lab=t44}
N 1060 -990 1060 -1010 {lab=t45}
N 1060 -1000 1130 -1000 {lab=t45}
N 1060 -1070 1060 -1090 {lab=t46}
N 1060 -1080 1130 -1080 {lab=t46}
N 1060 -1150 1060 -1170 {lab=t47}
N 1060 -1160 1130 -1160 {lab=t47}
N 1060 -1230 1540 -1230 {lab=t48}
N 1300 -1230 1300 -1270 {lab=t48}
N 1540 -1170 1540 -1150 {lab=t49}
N 1540 -1160 1610 -1160 {lab=t49}
N 1540 -1090 1540 -1070 {lab=t50}
N 1540 -1080 1610 -1080 {lab=t50}
N 1540 -1010 1540 -990 {lab=t51}
N 1540 -1000 1610 -1000 {lab=t51}
N 1540 -930 1540 -910 {lab=t52}
N 1540 -920 1610 -920 {lab=t52}
N 1540 -850 1540 -830 {lab=t53}
N 1540 -840 1610 -840 {lab=t53}
N 1540 -770 1540 -750 {lab=t54}
N 1540 -760 1610 -760 {lab=t54}
N 1540 -690 1540 -670 {lab=t55}
N 1540 -680 1610 -680 {lab=t55}
N 1540 -610 1540 -590 {lab=t56}
N 1540 -600 1610 -600 {lab=t56}
N 1540 -530 1540 -510 {lab=t57}
N 1540 -520 1610 -520 {lab=t57}
N 1540 -450 1540 -430 {lab=t58}
N 1540 -440 1610 -440 {lab=t58}
N 1540 -370 1540 -350 {lab=t59}
N 1540 -360 1610 -360 {lab=t59}
N 1540 -290 1540 -270 {lab=t60}
N 1540 -280 1610 -280 {lab=t60}
N 1540 -210 1540 -190 {lab=t61}
N 1540 -200 1610 -200 {lab=t61}
N 1540 -130 1540 -110 {lab=t62}
N 1540 -120 1610 -120 {lab=t62}
N 1540 -50 1540 -30 {lab=t63}
N 1540 -40 1610 -40 {lab=t63}
N 1540 30 1540 -10 {lab=t64}
N 1540 -10 1610 -10 {lab=t64}
C {devices/iopin.sym} -260 -1300 0 0 {name=p1 lab=t0}
C {devices/iopin.sym} -260 -1280 0 0 {name=p2 lab=t1}
C {devices/iopin.sym} -260 -1260 0 0 {name=p3 lab=t2}
C {devices/iopin.sym} -260 -1240 0 0 {name=p4 lab=t3}
C {devices/iopin.sym} -260 -1220 0 0 {name=p5 lab=t4}
C {devices/iopin.sym} -260 -1200 0 0 {name=p6 lab=t5}
C {devices/iopin.sym} -260 -1180 0 0 {name=p7 lab=t6}
C {devices/iopin.sym} -260 -1160 0 0 {name=p8 lab=t7}
C {devices/iopin.sym} -260 -1140 0 0 {name=p9 lab=t8}
C {devices/iopin.sym} -260 -1120 0 0 {name=p10 lab=t9}
C {devices/iopin.sym} -260 -1100 0 0 {name=p11 lab=t10}
C {devices/iopin.sym} -260 -1080 0 0 {name=p12 lab=t11}
C {devices/iopin.sym} -260 -1060 0 0 {name=p13 lab=t12}
C {devices/iopin.sym} -260 -1040 0 0 {name=p14 lab=t13}
C {devices/iopin.sym} -260 -1020 0 0 {name=p15 lab=t14}
C {devices/iopin.sym} -260 -1000 0 0 {name=p16 lab=t15}
C {devices/iopin.sym} -260 -980 0 0 {name=p17 lab=t16}
C {devices/iopin.sym} -260 -960 0 0 {name=p18 lab=t17}
C {devices/iopin.sym} -260 -940 0 0 {name=p19 lab=t18}
C {devices/iopin.sym} -260 -920 0 0 {name=p20 lab=t19}
C {devices/iopin.sym} -260 -900 0 0 {name=p21 lab=t20}
C {devices/iopin.sym} -260 -880 0 0 {name=p22 lab=t21}
C {devices/iopin.sym} -260 -860 0 0 {name=p23 lab=t22}
C {devices/iopin.sym} -260 -840 0 0 {name=p24 lab=t23}
C {devices/iopin.sym} -260 -820 0 0 {name=p25 lab=t24}
C {devices/iopin.sym} -260 -800 0 0 {name=p26 lab=t25}
C {devices/iopin.sym} -260 -780 0 0 {name=p27 lab=t26}
C {devices/iopin.sym} -260 -760 0 0 {name=p28 lab=t27}
C {devices/iopin.sym} -260 -740 0 0 {name=p29 lab=t28}
C {devices/iopin.sym} -260 -720 0 0 {name=p30 lab=t29}
C {devices/iopin.sym} -260 -700 0 0 {name=p31 lab=t30}
C {devices/iopin.sym} -260 -680 0 0 {name=p32 lab=t31}
C {devices/iopin.sym} -260 -660 0 0 {name=p33 lab=t32}
C {devices/iopin.sym} -260 -640 0 0 {name=p34 lab=t33}
C {devices/iopin.sym} -260 -620 0 0 {name=p35 lab=t34}
C {devices/iopin.sym} -260 -600 0 0 {name=p36 lab=t35}
C {devices/iopin.sym} -260 -580 0 0 {name=p37 lab=t36}
C {devices/iopin.sym} -260 -560 0 0 {name=p38 lab=t37}
C {devices/iopin.sym} -260 -540 0 0 {name=p39 lab=t38}
C {devices/iopin.sym} -260 -520 0 0 {name=p40 lab=t39}
C {devices/iopin.sym} -260 -500 0 0 {name=p41 lab=t40}
C {devices/iopin.sym} -260 -480 0 0 {name=p42 lab=t41}
C {devices/iopin.sym} -260 -460 0 0 {name=p43 lab=t42}
C {devices/iopin.sym} -260 -440 0 0 {name=p44 lab=t43}
C {devices/iopin.sym} -260 -420 0 0 {name=p45 lab=t44}
C {devices/iopin.sym} -260 -400 0 0 {name=p46 lab=t45}
C {devices/iopin.sym} -260 -380 0 0 {name=p47 lab=t46}
C {devices/iopin.sym} -260 -360 0 0 {name=p48 lab=t47}
C {devices/iopin.sym} -260 -340 0 0 {name=p49 lab=t48}
C {devices/iopin.sym} -260 -320 0 0 {name=p50 lab=t49}
C {devices/iopin.sym} -260 -300 0 0 {name=p51 lab=t50}
C {devices/iopin.sym} -260 -280 0 0 {name=p52 lab=t51}
C {devices/iopin.sym} -260 -260 0 0 {name=p53 lab=t52}
C {devices/iopin.sym} -260 -240 0 0 {name=p54 lab=t53}
C {devices/iopin.sym} -260 -220 0 0 {name=p55 lab=t54}
C {devices/iopin.sym} -260 -200 0 0 {name=p56 lab=t55}
C {devices/iopin.sym} -260 -180 0 0 {name=p57 lab=t56}
C {devices/iopin.sym} -260 -160 0 0 {name=p58 lab=t57}
C {devices/iopin.sym} -260 -140 0 0 {name=p59 lab=t58}
C {devices/iopin.sym} -260 -120 0 0 {name=p60 lab=t59}
C {devices/iopin.sym} -260 -100 0 0 {name=p61 lab=t60}
C {devices/iopin.sym} -260 -80 0 0 {name=p62 lab=t61}
C {devices/iopin.sym} -260 -60 0 0 {name=p63 lab=t62}
C {devices/iopin.sym} -260 -40 0 0 {name=p64 lab=t63}
C {devices/iopin.sym} -260 -20 0 0 {name=p65 lab=t64}
C {devices/iopin.sym} -260 200 0 0 {name=p66 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 0 0 1 {name=R0 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -80 0 1 {name=R1 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -160 0 1 {name=R2 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -240 0 1 {name=R3 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -320 0 1 {name=R4 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -400 0 1 {name=R5 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -480 0 1 {name=R6 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -560 0 1 {name=R7 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -640 0 1 {name=R8 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -720 0 1 {name=R9 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -800 0 1 {name=R10 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -880 0 1 {name=R11 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -960 0 1 {name=R12 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -1040 0 1 {name=R13 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -1120 0 1 {name=R14 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -1200 0 1 {name=R15 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -1200 2 0 {name=R16 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -1120 2 0 {name=R17 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -1040 2 0 {name=R18 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -960 2 0 {name=R19 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -880 2 0 {name=R20 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -800 2 0 {name=R21 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -720 2 0 {name=R22 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -640 2 0 {name=R23 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -560 2 0 {name=R24 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -480 2 0 {name=R25 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -400 2 0 {name=R26 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -320 2 0 {name=R27 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -240 2 0 {name=R28 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -160 2 0 {name=R29 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 -80 2 0 {name=R30 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 580 0 2 0 {name=R31 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 0 0 1 {name=R32 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -80 0 1 {name=R33 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -160 0 1 {name=R34 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -240 0 1 {name=R35 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -320 0 1 {name=R36 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -400 0 1 {name=R37 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -480 0 1 {name=R38 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -560 0 1 {name=R39 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -640 0 1 {name=R40 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -720 0 1 {name=R41 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -800 0 1 {name=R42 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -880 0 1 {name=R43 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -960 0 1 {name=R44 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -1040 0 1 {name=R45 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -1120 0 1 {name=R46 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -1200 0 1 {name=R47 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -1200 2 0 {name=R48 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -1120 2 0 {name=R49 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -1040 2 0 {name=R50 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -960 2 0 {name=R51 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -880 2 0 {name=R52 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -800 2 0 {name=R53 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -720 2 0 {name=R54 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -640 2 0 {name=R55 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -560 2 0 {name=R56 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -480 2 0 {name=R57 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -400 2 0 {name=R58 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -320 2 0 {name=R59 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -240 2 0 {name=R60 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -160 2 0 {name=R61 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 -80 2 0 {name=R62 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1540 0 2 0 {name=R63 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 170 70 0 1 {name=l1 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 170 -40 0 1 {name=l2 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 170 -120 0 1 {name=l3 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l4 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 170 -280 0 1 {name=l5 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 170 -360 0 1 {name=l6 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 170 -440 0 1 {name=l7 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 170 -520 0 1 {name=l8 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 170 -600 0 1 {name=l9 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 170 -680 0 1 {name=l10 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 170 -760 0 1 {name=l11 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 170 -840 0 1 {name=l12 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 170 -920 0 1 {name=l13 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 170 -1000 0 1 {name=l14 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 170 -1080 0 1 {name=l15 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 170 -1160 0 1 {name=l16 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 340 -1270 0 1 {name=l17 sig_type=std_logic lab=t16}
C {devices/lab_pin.sym} 650 -1160 0 1 {name=l18 sig_type=std_logic lab=t17}
C {devices/lab_pin.sym} 650 -1080 0 1 {name=l19 sig_type=std_logic lab=t18}
C {devices/lab_pin.sym} 650 -1000 0 1 {name=l20 sig_type=std_logic lab=t19}
C {devices/lab_pin.sym} 650 -920 0 1 {name=l21 sig_type=std_logic lab=t20}
C {devices/lab_pin.sym} 650 -840 0 1 {name=l22 sig_type=std_logic lab=t21}
C {devices/lab_pin.sym} 650 -760 0 1 {name=l23 sig_type=std_logic lab=t22}
C {devices/lab_pin.sym} 650 -680 0 1 {name=l24 sig_type=std_logic lab=t23}
C {devices/lab_pin.sym} 650 -600 0 1 {name=l25 sig_type=std_logic lab=t24}
C {devices/lab_pin.sym} 650 -520 0 1 {name=l26 sig_type=std_logic lab=t25}
C {devices/lab_pin.sym} 650 -440 0 1 {name=l27 sig_type=std_logic lab=t26}
C {devices/lab_pin.sym} 650 -360 0 1 {name=l28 sig_type=std_logic lab=t27}
C {devices/lab_pin.sym} 650 -280 0 1 {name=l29 sig_type=std_logic lab=t28}
C {devices/lab_pin.sym} 650 -200 0 1 {name=l30 sig_type=std_logic lab=t29}
C {devices/lab_pin.sym} 650 -120 0 1 {name=l31 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 650 -40 0 1 {name=l32 sig_type=std_logic lab=t31}
C {devices/lab_pin.sym} 820 70 0 1 {name=l33 sig_type=std_logic lab=t32}
C {devices/lab_pin.sym} 1130 -40 0 1 {name=l34 sig_type=std_logic lab=t33}
C {devices/lab_pin.sym} 1130 -120 0 1 {name=l35 sig_type=std_logic lab=t34}
C {devices/lab_pin.sym} 1130 -200 0 1 {name=l36 sig_type=std_logic lab=t35}
C {devices/lab_pin.sym} 1130 -280 0 1 {name=l37 sig_type=std_logic lab=t36}
C {devices/lab_pin.sym} 1130 -360 0 1 {name=l38 sig_type=std_logic lab=t37}
C {devices/lab_pin.sym} 1130 -440 0 1 {name=l39 sig_type=std_logic lab=t38}
C {devices/lab_pin.sym} 1130 -520 0 1 {name=l40 sig_type=std_logic lab=t39}
C {devices/lab_pin.sym} 1130 -600 0 1 {name=l41 sig_type=std_logic lab=t40}
C {devices/lab_pin.sym} 1130 -680 0 1 {name=l42 sig_type=std_logic lab=t41}
C {devices/lab_pin.sym} 1130 -760 0 1 {name=l43 sig_type=std_logic lab=t42}
C {devices/lab_pin.sym} 1130 -840 0 1 {name=l44 sig_type=std_logic lab=t43}
C {devices/lab_pin.sym} 1130 -920 0 1 {name=l45 sig_type=std_logic lab=t44}
C {devices/lab_pin.sym} 1130 -1000 0 1 {name=l46 sig_type=std_logic lab=t45}
C {devices/lab_pin.sym} 1130 -1080 0 1 {name=l47 sig_type=std_logic lab=t46}
C {devices/lab_pin.sym} 1130 -1160 0 1 {name=l48 sig_type=std_logic lab=t47}
C {devices/lab_pin.sym} 1300 -1270 0 1 {name=l49 sig_type=std_logic lab=t48}
C {devices/lab_pin.sym} 1610 -1160 0 1 {name=l50 sig_type=std_logic lab=t49}
C {devices/lab_pin.sym} 1610 -1080 0 1 {name=l51 sig_type=std_logic lab=t50}
C {devices/lab_pin.sym} 1610 -1000 0 1 {name=l52 sig_type=std_logic lab=t51}
C {devices/lab_pin.sym} 1610 -920 0 1 {name=l53 sig_type=std_logic lab=t52}
C {devices/lab_pin.sym} 1610 -840 0 1 {name=l54 sig_type=std_logic lab=t53}
C {devices/lab_pin.sym} 1610 -760 0 1 {name=l55 sig_type=std_logic lab=t54}
C {devices/lab_pin.sym} 1610 -680 0 1 {name=l56 sig_type=std_logic lab=t55}
C {devices/lab_pin.sym} 1610 -600 0 1 {name=l57 sig_type=std_logic lab=t56}
C {devices/lab_pin.sym} 1610 -520 0 1 {name=l58 sig_type=std_logic lab=t57}
C {devices/lab_pin.sym} 1610 -440 0 1 {name=l59 sig_type=std_logic lab=t58}
C {devices/lab_pin.sym} 1610 -360 0 1 {name=l60 sig_type=std_logic lab=t59}
C {devices/lab_pin.sym} 1610 -280 0 1 {name=l61 sig_type=std_logic lab=t60}
C {devices/lab_pin.sym} 1610 -200 0 1 {name=l62 sig_type=std_logic lab=t61}
C {devices/lab_pin.sym} 1610 -120 0 1 {name=l63 sig_type=std_logic lab=t62}
C {devices/lab_pin.sym} 1610 -40 0 1 {name=l64 sig_type=std_logic lab=t63}
C {devices/lab_pin.sym} 1610 -10 0 1 {name=l65 sig_type=std_logic lab=t64}
