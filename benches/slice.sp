* slice.sp: whole slice on transistors, calibration then three driven lines
* ============================================================================
* slice.sp                     calibration, three lines, far-end errors
* ============================================================================

.include spice/rdac.spice
.include spice/channel.spice
.include spice/slice.spice
.include spice/ladder.spice

.include benches/slice_stimulus.inc

* ---------------------------------------------------------------- controls
adac [ d_ctl59 d_ctl58 d_ctl57 d_ctl56 d_ctl55 d_ctl54 d_ctl53 d_ctl52 d_ctl51 d_ctl50 d_ctl49
+ d_ctl48 d_ctl47 d_ctl46 d_ctl45 d_ctl44 d_ctl43 d_ctl42 d_ctl41 d_ctl40 d_ctl39 d_ctl38 d_ctl37
+ d_ctl36 d_ctl35 d_ctl34 d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27 d_ctl26 d_ctl25
+ d_ctl24 d_ctl23 d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17 d_ctl16 d_ctl15 d_ctl14 d_ctl13
+ d_ctl12 d_ctl11 d_ctl10 d_ctl9 d_ctl8 d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0
+ d_cal_done ] [ d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39
+ d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15
+ d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cal_done ] to_analog
.model to_analog dac_bridge out_low=0 out_high='vddl' t_rise=0.2n t_fall=0.2n

.include benches/slice_measure.inc
.end
