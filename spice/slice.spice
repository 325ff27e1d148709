* ============================================================================
* slice.spice                  four-channel lladrv slice, analog top
* ============================================================================

.subckt slice vdda vddl vss vrefh vrefl ibias
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29
+ c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59
+ cmp out0 out1 out2 out3

* ---------------------------------------------------------------- bias
xbias ibias ib_buf ib_ch0 ib_ch1 ib_ch2 ib_ch3 ib_cmp vrefl nref0 nref1 nref2 nref3 abp abn vdda vss bias

* ---------------------------------------------------------------- level shifters
xls0 c0 h0 hb0 vddl vdda vss level_shifter
xls1 c1 h1 hb1 vddl vdda vss level_shifter
xls2 c2 h2 hb2 vddl vdda vss level_shifter
xls3 c3 h3 hb3 vddl vdda vss level_shifter
xls4 c4 h4 hb4 vddl vdda vss level_shifter
xls5 c5 h5 hb5 vddl vdda vss level_shifter
xls6 c6 h6 hb6 vddl vdda vss level_shifter
xls7 c7 h7 hb7 vddl vdda vss level_shifter
xls8 c8 h8 hb8 vddl vdda vss level_shifter
xls9 c9 h9 hb9 vddl vdda vss level_shifter
xls10 c10 h10 hb10 vddl vdda vss level_shifter
xls11 c11 h11 hb11 vddl vdda vss level_shifter
xls12 c12 h12 hb12 vddl vdda vss level_shifter
xls13 c13 h13 hb13 vddl vdda vss level_shifter
xls14 c14 h14 hb14 vddl vdda vss level_shifter
xls15 c15 h15 hb15 vddl vdda vss level_shifter
xls16 c16 h16 hb16 vddl vdda vss level_shifter
xls17 c17 h17 hb17 vddl vdda vss level_shifter
xls18 c18 h18 hb18 vddl vdda vss level_shifter
xls19 c19 h19 hb19 vddl vdda vss level_shifter
xls20 c20 h20 hb20 vddl vdda vss level_shifter
xls21 c21 h21 hb21 vddl vdda vss level_shifter
xls22 c22 h22 hb22 vddl vdda vss level_shifter
xls23 c23 h23 hb23 vddl vdda vss level_shifter
xls24 c24 h24 hb24 vddl vdda vss level_shifter
xls25 c25 h25 hb25 vddl vdda vss level_shifter
xls26 c26 h26 hb26 vddl vdda vss level_shifter
xls27 c27 h27 hb27 vddl vdda vss level_shifter
xls28 c28 h28 hb28 vddl vdda vss level_shifter
xls29 c29 h29 hb29 vddl vdda vss level_shifter
xls30 c30 h30 hb30 vddl vdda vss level_shifter
xls31 c31 h31 hb31 vddl vdda vss level_shifter
xls32 c32 h32 hb32 vddl vdda vss level_shifter
xls33 c33 h33 hb33 vddl vdda vss level_shifter
xls34 c34 h34 hb34 vddl vdda vss level_shifter
xls35 c35 h35 hb35 vddl vdda vss level_shifter
xls36 c36 h36 hb36 vddl vdda vss level_shifter
xls37 c37 h37 hb37 vddl vdda vss level_shifter
xls38 c38 h38 hb38 vddl vdda vss level_shifter
xls39 c39 h39 hb39 vddl vdda vss level_shifter
xls40 c40 h40 hb40 vddl vdda vss level_shifter
xls41 c41 h41 hb41 vddl vdda vss level_shifter
xls42 c42 h42 hb42 vddl vdda vss level_shifter
xls43 c43 h43 hb43 vddl vdda vss level_shifter
xls44 c44 h44 hb44 vddl vdda vss level_shifter
xls45 c45 h45 hb45 vddl vdda vss level_shifter
xls46 c46 h46 hb46 vddl vdda vss level_shifter
xls47 c47 h47 hb47 vddl vdda vss level_shifter
xls48 c48 h48 hb48 vddl vdda vss level_shifter
xls49 c49 h49 hb49 vddl vdda vss level_shifter
xls50 c50 h50 hb50 vddl vdda vss level_shifter
xls51 c51 h51 hb51 vddl vdda vss level_shifter
xls52 c52 h52 hb52 vddl vdda vss level_shifter
xls53 c53 h53 hb53 vddl vdda vss level_shifter
xls54 c54 h54 hb54 vddl vdda vss level_shifter
xls55 c55 h55 hb55 vddl vdda vss level_shifter
xls56 c56 h56 hb56 vddl vdda vss level_shifter
xls57 c57 h57 hb57 vddl vdda vss level_shifter
xls58 c58 h58 hb58 vddl vdda vss level_shifter
xls59 c59 h59 hb59 vddl vdda vss level_shifter

* ---------------------------------------------------------------- dac
xrdac vrefh vrefl
+ h0 h1 h2 h3 h4 h5 h6 h7
+ hb0 hb1 hb2 hb3 hb4 hb5 hb6 hb7
+ h8 h9 h10 h11 h12 h13 h14 h15
+ hb8 hb9 hb10 hb11 hb12 hb13 hb14 hb15
+ vh vl vdda vss rdac
xbuf vl vh h16 hb16 h17 hb17 h18 hb18 bus ib_buf vdda vss interp_buffer

* ---------------------------------------------------------------- channels
xch0 bus h19 hb19 h23 hb23 h27 hb27 h28 hb28
+ h36 hb36 h37 hb37 h38 hb38 h39 hb39 h40 hb40 h41 hb41
+ out0 ib_ch0 nref0 abp abn vdda vss channel
xch1 bus h20 hb20 h24 hb24 h27 hb27 h28 hb28
+ h42 hb42 h43 hb43 h44 hb44 h45 hb45 h46 hb46 h47 hb47
+ out1 ib_ch1 nref1 abp abn vdda vss channel
xch2 bus h21 hb21 h25 hb25 h27 hb27 h28 hb28
+ h48 hb48 h49 hb49 h50 hb50 h51 hb51 h52 hb52 h53 hb53
+ out2 ib_ch2 nref2 abp abn vdda vss channel
xch3 bus h22 hb22 h26 hb26 h27 hb27 h28 hb28
+ h54 hb54 h55 hb55 h56 hb56 h57 hb57 h58 hb58 h59 hb59
+ out3 ib_ch3 nref3 abp abn vdda vss channel

* ---------------------------------------------------------------- comparator
xcmp out0 out1 out2 out3 bus h32 hb32 h33 hb33 h34 hb34 h35 hb35
+ h29 hb29 h30 hb30 h31 hb31 ib_cmp cmp vdda vddl vss comparator

* ---------------------------------------------------------------- estimated wire loads
* The bus and the shared mux controls run past all four channels and the
* comparator, about 400 um of metal 2 each.
cbus   bus  vss 80f
cwh27   h27   vss 40f
cwhb27  hb27  vss 40f
cwh28   h28   vss 40f
cwhb28  hb28  vss 40f
cwh29   h29   vss 40f
cwhb29  hb29  vss 40f

.ends slice
