model runs: rdac, buffer and the drawn channel on its column ladder
* ============================================================================
* model_slice.sp               DAC, buffer and one channel under a played word
* ============================================================================

.include spice/rdac.spice
.include spice/ladder.spice

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
vrefh rh   0 1.3
vrefl rl   0 0.5
rrefh rh   vrefh 50
rrefl rl   vrefl 50
ibias vdda ibias_in 10u
xbias ibias_in ib_buf ib_ch spare0 spare1 spare2 spare3 vrefl nref 0 0 0 abp abn vdda 0 bias
rspare0 spare0 vdda 1k
rspare1 spare1 vdda 1k
rspare2 spare2 vdda 1k
rspare3 spare3 vdda 1k

* ---------------------------------------------------------------- dut
* The controls (m, l, i, sx, sy, mx, my, t and their complements) come from
* the played control word, each from vdda through 1 kOhm.
xrdac vrefh vrefl m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ l0 l1 l2 l3 l4 l5 l6 l7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vh vl vdda 0 rdac
xbuf vl vh i0 ib0 i1 ib1 i2 ib2 bus ib_buf vdda 0 interp_buffer
* Bus wire and the three idle channels' sample switches, estimated
cbus bus 0 100f
xch bus sx sxb sy syb mx mxb my myb
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5 out ib_ch nref abp abn vdda 0 channel
xlad out far ladder
* Comparator mux input on out, estimated
ccmp out 0 10f

.save v(bus) v(xch.gate) v(xch.xsampler_cx) v(xch.xsampler_cy) v(out) v(far)
.options reltol=1e-4 vntol=1u abstol=1p
