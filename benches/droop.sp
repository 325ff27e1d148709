hold droop of one channel at both ends of the output range
* ============================================================================
* droop.sp                     hold capacitor droop over 10 us
* ============================================================================

.include spice/channel.spice
.include spice/ladder.spice

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
iref  vdda ibias_in 10u
vrefl vrefl 0 0.5
xbias ibias_in ib0 ib1 ib2 ib3 ib4 ib5 vrefl nreflo nrefhi 0 0 abp abn vdda 0 bias

* ---------------------------------------------------------------- buses
* Each bus moves to the far end of the range once its sample switch opens,
* so the open switch sees the largest drop across it.
vbuslo buslo_src 0 pwl(0 0.5 1.1u 0.5 1.2u 1.3)
vbushi bushi_src 0 pwl(0 1.3 1.1u 1.3 1.2u 0.5)
rbuslo buslo_src buslo 1k
rbushi bushi_src bushi 1k

* ---------------------------------------------------------------- switch controls
* CX samples from 0.1 to 1.0 us and drives the amplifier throughout.
.param e = 2n
vsx   sx_src  0 pwl(0 0 0.1u 0 {0.1u+e} {vdd} 1.0u {vdd} {1.0u+e} 0)
vsxb  sxb_src 0 pwl(0 {vdd} 0.1u {vdd} {0.1u+e} 0 1.0u 0 {1.0u+e} {vdd})
rsx   sx_src  sx  1k
rsxb  sxb_src sxb 1k
vhigh hi_src 0 {vdd}
rhigh hi_src hi 1k
rlow  lo     0  1k

* ---------------------------------------------------------------- channels and loads
xchlo buslo sx sxb lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ outlo ib1 nreflo abp abn vdda 0 channel
xchhi bushi sx sxb lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ outhi ib2 nrefhi abp abn vdda 0 channel
xladderlo outlo farlo ladder
xladderhi outhi farhi ladder

.save v(xchlo.xsampler.cx) v(xchhi.xsampler.cx)
.tran 2n 11.6u 0 10n

.control
set num_threads=1
run

meas tran low_start  find v(xchlo.xsampler.cx) at = 1.5u
meas tran low_end    find v(xchlo.xsampler.cx) at = 11.5u
meas tran high_start find v(xchhi.xsampler.cx) at = 1.5u
meas tran high_end   find v(xchhi.xsampler.cx) at = 11.5u
let droop_low  = abs(low_end - low_start) * 1000
let droop_high = abs(high_end - high_start) * 1000
echo "droop_mv = $&droop_low"
echo "droop_mv = $&droop_high"
.endc
.end
