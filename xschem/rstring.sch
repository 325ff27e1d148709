v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* rstring.sch                 tapped 64-unit reference string
* ============================================================================} -40 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=t0}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=t1}
C {devices/iopin.sym} -400 -760 0 0 {name=p3 lab=t2}
C {devices/iopin.sym} -400 -740 0 0 {name=p4 lab=t3}
C {devices/iopin.sym} -400 -720 0 0 {name=p5 lab=t4}
C {devices/iopin.sym} -400 -700 0 0 {name=p6 lab=t5}
C {devices/iopin.sym} -400 -680 0 0 {name=p7 lab=t6}
C {devices/iopin.sym} -400 -660 0 0 {name=p8 lab=t7}
C {devices/iopin.sym} -400 -640 0 0 {name=p9 lab=t8}
C {devices/iopin.sym} -400 -620 0 0 {name=p10 lab=t9}
C {devices/iopin.sym} -400 -600 0 0 {name=p11 lab=t10}
C {devices/iopin.sym} -400 -580 0 0 {name=p12 lab=t11}
C {devices/iopin.sym} -400 -560 0 0 {name=p13 lab=t12}
C {devices/iopin.sym} -400 -540 0 0 {name=p14 lab=t13}
C {devices/iopin.sym} -400 -520 0 0 {name=p15 lab=t14}
C {devices/iopin.sym} -400 -500 0 0 {name=p16 lab=t15}
C {devices/iopin.sym} -400 -480 0 0 {name=p17 lab=t16}
C {devices/iopin.sym} -400 -460 0 0 {name=p18 lab=t17}
C {devices/iopin.sym} -400 -440 0 0 {name=p19 lab=t18}
C {devices/iopin.sym} -400 -420 0 0 {name=p20 lab=t19}
C {devices/iopin.sym} -400 -400 0 0 {name=p21 lab=t20}
C {devices/iopin.sym} -400 -380 0 0 {name=p22 lab=t21}
C {devices/iopin.sym} -400 -360 0 0 {name=p23 lab=t22}
C {devices/iopin.sym} -400 -340 0 0 {name=p24 lab=t23}
C {devices/iopin.sym} -400 -320 0 0 {name=p25 lab=t24}
C {devices/iopin.sym} -400 -300 0 0 {name=p26 lab=t25}
C {devices/iopin.sym} -400 -280 0 0 {name=p27 lab=t26}
C {devices/iopin.sym} -400 -260 0 0 {name=p28 lab=t27}
C {devices/iopin.sym} -400 -240 0 0 {name=p29 lab=t28}
C {devices/iopin.sym} -400 -220 0 0 {name=p30 lab=t29}
C {devices/iopin.sym} -400 -200 0 0 {name=p31 lab=t30}
C {devices/iopin.sym} -400 -180 0 0 {name=p32 lab=t31}
C {devices/iopin.sym} -400 -160 0 0 {name=p33 lab=t32}
C {devices/iopin.sym} -400 -140 0 0 {name=p34 lab=t33}
C {devices/iopin.sym} -400 -120 0 0 {name=p35 lab=t34}
C {devices/iopin.sym} -400 -100 0 0 {name=p36 lab=t35}
C {devices/iopin.sym} -400 -80 0 0 {name=p37 lab=t36}
C {devices/iopin.sym} -400 -60 0 0 {name=p38 lab=t37}
C {devices/iopin.sym} -400 -40 0 0 {name=p39 lab=t38}
C {devices/iopin.sym} -400 -20 0 0 {name=p40 lab=t39}
C {devices/iopin.sym} -400 0 0 0 {name=p41 lab=t40}
C {devices/iopin.sym} -400 20 0 0 {name=p42 lab=t41}
C {devices/iopin.sym} -400 40 0 0 {name=p43 lab=t42}
C {devices/iopin.sym} -400 60 0 0 {name=p44 lab=t43}
C {devices/iopin.sym} -400 80 0 0 {name=p45 lab=t44}
C {devices/iopin.sym} -400 100 0 0 {name=p46 lab=t45}
C {devices/iopin.sym} -400 120 0 0 {name=p47 lab=t46}
C {devices/iopin.sym} -400 140 0 0 {name=p48 lab=t47}
C {devices/iopin.sym} -400 160 0 0 {name=p49 lab=t48}
C {devices/iopin.sym} -400 180 0 0 {name=p50 lab=t49}
C {devices/iopin.sym} -400 200 0 0 {name=p51 lab=t50}
C {devices/iopin.sym} -400 220 0 0 {name=p52 lab=t51}
C {devices/iopin.sym} -400 240 0 0 {name=p53 lab=t52}
C {devices/iopin.sym} -400 260 0 0 {name=p54 lab=t53}
C {devices/iopin.sym} -400 280 0 0 {name=p55 lab=t54}
C {devices/iopin.sym} -400 300 0 0 {name=p56 lab=t55}
C {devices/iopin.sym} -400 320 0 0 {name=p57 lab=t56}
C {devices/iopin.sym} -400 340 0 0 {name=p58 lab=t57}
C {devices/iopin.sym} -400 360 0 0 {name=p59 lab=t58}
C {devices/iopin.sym} -400 380 0 0 {name=p60 lab=t59}
C {devices/iopin.sym} -400 400 0 0 {name=p61 lab=t60}
C {devices/iopin.sym} -400 420 0 0 {name=p62 lab=t61}
C {devices/iopin.sym} -400 440 0 0 {name=p63 lab=t62}
C {devices/iopin.sym} -400 460 0 0 {name=p64 lab=t63}
C {devices/iopin.sym} -400 480 0 0 {name=p65 lab=t64}
C {devices/iopin.sym} -400 500 0 0 {name=p66 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -600 0 0 {name=R0 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l1 lab=t1}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l2 lab=t0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=vss}
T {0.8 kOhm, so that a mid-scale tap settles within one slot} 30 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -500 0 0 {name=R1 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l4 lab=t2}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l5 lab=t1}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -400 0 0 {name=R2 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l7 lab=t3}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l8 lab=t2}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -300 0 0 {name=R3 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l10 lab=t4}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l11 lab=t3}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -200 0 0 {name=R4 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l13 lab=t5}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l14 lab=t4}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -100 0 0 {name=R5 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l16 lab=t6}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l17 lab=t5}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R6 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l19 lab=t7}
C {devices/lab_pin.sym} 0 30 0 0 {name=l20 lab=t6}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 100 0 0 {name=R7 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l22 lab=t8}
C {devices/lab_pin.sym} 0 130 0 0 {name=l23 lab=t7}
C {devices/lab_pin.sym} -20 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=R8 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 lab=t9}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 lab=t8}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 300 0 0 {name=R9 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l28 lab=t10}
C {devices/lab_pin.sym} 0 330 0 0 {name=l29 lab=t9}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 400 0 0 {name=R10 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l31 lab=t11}
C {devices/lab_pin.sym} 0 430 0 0 {name=l32 lab=t10}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 500 0 0 {name=R11 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l34 lab=t12}
C {devices/lab_pin.sym} 0 530 0 0 {name=l35 lab=t11}
C {devices/lab_pin.sym} -20 500 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 600 0 0 {name=R12 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l37 lab=t13}
C {devices/lab_pin.sym} 0 630 0 0 {name=l38 lab=t12}
C {devices/lab_pin.sym} -20 600 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 700 0 0 {name=R13 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l40 lab=t14}
C {devices/lab_pin.sym} 0 730 0 0 {name=l41 lab=t13}
C {devices/lab_pin.sym} -20 700 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 800 0 0 {name=R14 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l43 lab=t15}
C {devices/lab_pin.sym} 0 830 0 0 {name=l44 lab=t14}
C {devices/lab_pin.sym} -20 800 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 900 0 0 {name=R15 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l46 lab=t16}
C {devices/lab_pin.sym} 0 930 0 0 {name=l47 lab=t15}
C {devices/lab_pin.sym} -20 900 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -600 0 0 {name=R16 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l49 lab=t17}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l50 lab=t16}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -500 0 0 {name=R17 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l52 lab=t18}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l53 lab=t17}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -400 0 0 {name=R18 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l55 lab=t19}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l56 lab=t18}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -300 0 0 {name=R19 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l58 lab=t20}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l59 lab=t19}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -200 0 0 {name=R20 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l61 lab=t21}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l62 lab=t20}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -100 0 0 {name=R21 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l64 lab=t22}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l65 lab=t21}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=R22 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l67 lab=t23}
C {devices/lab_pin.sym} 200 30 0 0 {name=l68 lab=t22}
C {devices/lab_pin.sym} 180 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 100 0 0 {name=R23 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l70 lab=t24}
C {devices/lab_pin.sym} 200 130 0 0 {name=l71 lab=t23}
C {devices/lab_pin.sym} 180 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 200 0 0 {name=R24 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l73 lab=t25}
C {devices/lab_pin.sym} 200 230 0 0 {name=l74 lab=t24}
C {devices/lab_pin.sym} 180 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 300 0 0 {name=R25 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l76 lab=t26}
C {devices/lab_pin.sym} 200 330 0 0 {name=l77 lab=t25}
C {devices/lab_pin.sym} 180 300 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 400 0 0 {name=R26 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l79 lab=t27}
C {devices/lab_pin.sym} 200 430 0 0 {name=l80 lab=t26}
C {devices/lab_pin.sym} 180 400 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 500 0 0 {name=R27 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l82 lab=t28}
C {devices/lab_pin.sym} 200 530 0 0 {name=l83 lab=t27}
C {devices/lab_pin.sym} 180 500 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 600 0 0 {name=R28 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l85 lab=t29}
C {devices/lab_pin.sym} 200 630 0 0 {name=l86 lab=t28}
C {devices/lab_pin.sym} 180 600 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 700 0 0 {name=R29 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l88 lab=t30}
C {devices/lab_pin.sym} 200 730 0 0 {name=l89 lab=t29}
C {devices/lab_pin.sym} 180 700 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 800 0 0 {name=R30 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l91 lab=t31}
C {devices/lab_pin.sym} 200 830 0 0 {name=l92 lab=t30}
C {devices/lab_pin.sym} 180 800 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 900 0 0 {name=R31 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l94 lab=t32}
C {devices/lab_pin.sym} 200 930 0 0 {name=l95 lab=t31}
C {devices/lab_pin.sym} 180 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -600 0 0 {name=R32 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l97 lab=t33}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l98 lab=t32}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -500 0 0 {name=R33 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l100 lab=t34}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l101 lab=t33}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -400 0 0 {name=R34 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l103 lab=t35}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l104 lab=t34}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -300 0 0 {name=R35 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l106 lab=t36}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l107 lab=t35}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -200 0 0 {name=R36 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l109 lab=t37}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l110 lab=t36}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -100 0 0 {name=R37 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l112 lab=t38}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l113 lab=t37}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=R38 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l115 lab=t39}
C {devices/lab_pin.sym} 400 30 0 0 {name=l116 lab=t38}
C {devices/lab_pin.sym} 380 0 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 100 0 0 {name=R39 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l118 lab=t40}
C {devices/lab_pin.sym} 400 130 0 0 {name=l119 lab=t39}
C {devices/lab_pin.sym} 380 100 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 200 0 0 {name=R40 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l121 lab=t41}
C {devices/lab_pin.sym} 400 230 0 0 {name=l122 lab=t40}
C {devices/lab_pin.sym} 380 200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 300 0 0 {name=R41 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l124 lab=t42}
C {devices/lab_pin.sym} 400 330 0 0 {name=l125 lab=t41}
C {devices/lab_pin.sym} 380 300 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 400 0 0 {name=R42 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l127 lab=t43}
C {devices/lab_pin.sym} 400 430 0 0 {name=l128 lab=t42}
C {devices/lab_pin.sym} 380 400 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 500 0 0 {name=R43 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 470 0 0 {name=l130 lab=t44}
C {devices/lab_pin.sym} 400 530 0 0 {name=l131 lab=t43}
C {devices/lab_pin.sym} 380 500 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 600 0 0 {name=R44 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l133 lab=t45}
C {devices/lab_pin.sym} 400 630 0 0 {name=l134 lab=t44}
C {devices/lab_pin.sym} 380 600 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 700 0 0 {name=R45 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l136 lab=t46}
C {devices/lab_pin.sym} 400 730 0 0 {name=l137 lab=t45}
C {devices/lab_pin.sym} 380 700 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 800 0 0 {name=R46 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l139 lab=t47}
C {devices/lab_pin.sym} 400 830 0 0 {name=l140 lab=t46}
C {devices/lab_pin.sym} 380 800 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 900 0 0 {name=R47 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l142 lab=t48}
C {devices/lab_pin.sym} 400 930 0 0 {name=l143 lab=t47}
C {devices/lab_pin.sym} 380 900 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -600 0 0 {name=R48 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l145 lab=t49}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l146 lab=t48}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -500 0 0 {name=R49 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l148 lab=t50}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l149 lab=t49}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -400 0 0 {name=R50 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l151 lab=t51}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l152 lab=t50}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -300 0 0 {name=R51 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l154 lab=t52}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l155 lab=t51}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -200 0 0 {name=R52 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l157 lab=t53}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l158 lab=t52}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -100 0 0 {name=R53 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l160 lab=t54}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l161 lab=t53}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=R54 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l163 lab=t55}
C {devices/lab_pin.sym} 600 30 0 0 {name=l164 lab=t54}
C {devices/lab_pin.sym} 580 0 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 100 0 0 {name=R55 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l166 lab=t56}
C {devices/lab_pin.sym} 600 130 0 0 {name=l167 lab=t55}
C {devices/lab_pin.sym} 580 100 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 200 0 0 {name=R56 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l169 lab=t57}
C {devices/lab_pin.sym} 600 230 0 0 {name=l170 lab=t56}
C {devices/lab_pin.sym} 580 200 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 300 0 0 {name=R57 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l172 lab=t58}
C {devices/lab_pin.sym} 600 330 0 0 {name=l173 lab=t57}
C {devices/lab_pin.sym} 580 300 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 400 0 0 {name=R58 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l175 lab=t59}
C {devices/lab_pin.sym} 600 430 0 0 {name=l176 lab=t58}
C {devices/lab_pin.sym} 580 400 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 500 0 0 {name=R59 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l178 lab=t60}
C {devices/lab_pin.sym} 600 530 0 0 {name=l179 lab=t59}
C {devices/lab_pin.sym} 580 500 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 600 0 0 {name=R60 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l181 lab=t61}
C {devices/lab_pin.sym} 600 630 0 0 {name=l182 lab=t60}
C {devices/lab_pin.sym} 580 600 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 700 0 0 {name=R61 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l184 lab=t62}
C {devices/lab_pin.sym} 600 730 0 0 {name=l185 lab=t61}
C {devices/lab_pin.sym} 580 700 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 800 0 0 {name=R62 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l187 lab=t63}
C {devices/lab_pin.sym} 600 830 0 0 {name=l188 lab=t62}
C {devices/lab_pin.sym} 580 800 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 900 0 0 {name=R63 L=5.7 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l190 lab=t64}
C {devices/lab_pin.sym} 600 930 0 0 {name=l191 lab=t63}
C {devices/lab_pin.sym} 580 900 0 0 {name=l192 lab=vss}
