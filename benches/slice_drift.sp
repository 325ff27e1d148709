* slice_drift.sp: whole slice with its trims set from parameters
* ============================================================================
* slice_drift.sp               slice read with given trim codes
* ============================================================================

.include spice/rdac.spice
.include spice/channel.spice
.include spice/slice.spice
.include spice/ladder.spice

.include benches/slice_stimulus.inc

* ---------------------------------------------------------------- controls
* slice_ctrl still runs the whole sequence, but the trims it finds are left
* on the found nodes, and the trim lines are driven from trim0 to trim3.
adac [ d_ctl59 d_ctl58 d_ctl57 d_ctl56 d_ctl55 d_ctl54 d_ctl53 d_ctl52 d_ctl51 d_ctl50 d_ctl49
+ d_ctl48 d_ctl47 d_ctl46 d_ctl45 d_ctl44 d_ctl43 d_ctl42 d_ctl41 d_ctl40 d_ctl39 d_ctl38 d_ctl37
+ d_ctl36 d_ctl35 d_ctl34 d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27 d_ctl26 d_ctl25
+ d_ctl24 d_ctl23 d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17 d_ctl16 d_ctl15 d_ctl14 d_ctl13
+ d_ctl12 d_ctl11 d_ctl10 d_ctl9 d_ctl8 d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0
+ d_cal_done ] [ found59 found58 found57 found56 found55 found54 found53 found52 found51 found50 found49 found48 found47 found46 found45 found44 found43 found42 found41 found40 found39
+ found38 found37 found36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15
+ d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cal_done ] to_analog
.model to_analog dac_bridge out_low=0 out_high='vddl' t_rise=0.2n t_fall=0.2n

* ---------------------------------------------------------------- trims
* Every trim holds mid-scale, as slice_ctrl's does, until the auto-zero has
* ended at 3.1 us, so the offsets before trim read exactly as in slice.sp.
.param trim0=32 trim1=32 trim2=32 trim3=32
.param ttrim=4u
.subckt trim_bit out vss code=32 j=0
vbit out vss pwl(0 {vddl*bit(32,j)} {ttrim} {vddl*bit(32,j)} {ttrim+edge} {vddl*bit(code,j)})
.ends trim_bit
xt36 d36 0 trim_bit code={trim0} j=0
xt37 d37 0 trim_bit code={trim0} j=1
xt38 d38 0 trim_bit code={trim0} j=2
xt39 d39 0 trim_bit code={trim0} j=3
xt40 d40 0 trim_bit code={trim0} j=4
xt41 d41 0 trim_bit code={trim0} j=5
xt42 d42 0 trim_bit code={trim1} j=0
xt43 d43 0 trim_bit code={trim1} j=1
xt44 d44 0 trim_bit code={trim1} j=2
xt45 d45 0 trim_bit code={trim1} j=3
xt46 d46 0 trim_bit code={trim1} j=4
xt47 d47 0 trim_bit code={trim1} j=5
xt48 d48 0 trim_bit code={trim2} j=0
xt49 d49 0 trim_bit code={trim2} j=1
xt50 d50 0 trim_bit code={trim2} j=2
xt51 d51 0 trim_bit code={trim2} j=3
xt52 d52 0 trim_bit code={trim2} j=4
xt53 d53 0 trim_bit code={trim2} j=5
xt54 d54 0 trim_bit code={trim3} j=0
xt55 d55 0 trim_bit code={trim3} j=1
xt56 d56 0 trim_bit code={trim3} j=2
xt57 d57 0 trim_bit code={trim3} j=3
xt58 d58 0 trim_bit code={trim3} j=4
xt59 d59 0 trim_bit code={trim3} j=5

.include benches/slice_measure.inc
.end
