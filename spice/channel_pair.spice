* ============================================================================
* channel_pair.spice           two channels abutted at the column pitch
* ============================================================================

.subckt channel_pair bus mx mxb my myb abp abn vdda vss
+ sx_a sxb_a sy_a syb_a t0_a tb0_a t1_a tb1_a t2_a tb2_a
+ t3_a tb3_a t4_a tb4_a t5_a tb5_a out_a ibias_a nref_a
+ sx_b sxb_b sy_b syb_b t0_b tb0_b t1_b tb1_b t2_b tb2_b
+ t3_b tb3_b t4_b tb4_b t5_b tb5_b out_b ibias_b nref_b

xa bus sx_a sxb_a sy_a syb_a mx mxb my myb
+ t0_a tb0_a t1_a tb1_a t2_a tb2_a t3_a tb3_a t4_a tb4_a t5_a tb5_a
+ out_a ibias_a nref_a abp abn vdda vss channel
xb bus sx_b sxb_b sy_b syb_b mx mxb my myb
+ t0_b tb0_b t1_b tb1_b t2_b tb2_b t3_b tb3_b t4_b tb4_b t5_b tb5_b
+ out_b ibias_b nref_b abp abn vdda vss channel
.ends channel_pair
