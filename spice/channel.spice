* ============================================================================
* channel.spice                sampler and output amplifier of one channel
* ============================================================================

.subckt channel bus sx sxb sy syb mx mxb my myb
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5 out ibias nref abp abn vdda vss

xsampler bus sx sxb sy syb mx mxb my myb gate vss sampler
xamp     gate out t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5 ibias nref abp abn vdda vss output_amp

* estimated wire load
* The gate wire runs inside a shield track driven from out, so most of its
* capacitance is bootstrapped and only the ends see vss.
cgate_shield gate out 4f
cgate_vss    gate vss 0.3f
.ends channel
