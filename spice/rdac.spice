* ============================================================================
* rdac.spice                  two-stage 6-bit resistor-string DAC
* ============================================================================

.subckt rdac vrefh vrefl
+ m0 m1 m2 m3 m4 m5 m6 m7
+ mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ l0 l1 l2 l3 l4 l5 l6 l7
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7
+ vh vl vdda vss

* ---------------------------------------------------------------- string
xstring vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vrefh
+ vss rstring

* ---------------------------------------------------------------- stage 1
xline0 vrefl tap8 tap16 tap24 tap32 tap40 tap48 tap56
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line0 vdda vss mux8
xline1 tap1 tap9 tap17 tap25 tap33 tap41 tap49 tap57
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line1 vdda vss mux8
xline2 tap2 tap10 tap18 tap26 tap34 tap42 tap50 tap58
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line2 vdda vss mux8
xline3 tap3 tap11 tap19 tap27 tap35 tap43 tap51 tap59
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line3 vdda vss mux8
xline4 tap4 tap12 tap20 tap28 tap36 tap44 tap52 tap60
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line4 vdda vss mux8
xline5 tap5 tap13 tap21 tap29 tap37 tap45 tap53 tap61
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line5 vdda vss mux8
xline6 tap6 tap14 tap22 tap30 tap38 tap46 tap54 tap62
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line6 vdda vss mux8
xline7 tap7 tap15 tap23 tap31 tap39 tap47 tap55 tap63
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line7 vdda vss mux8
xline8 tap8 tap16 tap24 tap32 tap40 tap48 tap56 vrefh
+ m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 line8 vdda vss mux8

* ---------------------------------------------------------------- stage 2
xlow line0 line1 line2 line3 line4 line5 line6 line7
+ l0 l1 l2 l3 l4 l5 l6 l7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vl vdda vss mux8
xhigh line1 line2 line3 line4 line5 line6 line7 line8
+ l0 l1 l2 l3 l4 l5 l6 l7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vh vdda vss mux8

* ---------------------------------------------------------------- estimated wire load
* Each line runs the height of the string to both stage-2 muxes.  The string
* of 2.85 um units is about 270 um tall.
cwire_line0  line0  vss 60f
cwire_line1  line1  vss 60f
cwire_line2  line2  vss 60f
cwire_line3  line3  vss 60f
cwire_line4  line4  vss 60f
cwire_line5  line5  vss 60f
cwire_line6  line6  vss 60f
cwire_line7  line7  vss 60f
cwire_line8  line8  vss 60f
cwire_vl     vl     vss 30f
cwire_vh     vh     vss 30f
.ends rdac
