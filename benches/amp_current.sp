output amplifier supply, output and input pair currents
* ============================================================================
* amp_current.sp               amplifier currents, idle and on a step
* ============================================================================

.include spice/channel.spice
.include spice/ladder.spice

* ---------------------------------------------------------------- supplies
* The stepped channel has a supply of its own, so that its current is
* everything the amplifier draws, the current through its bias diode included.
vdda  vdda 0 {vdd}
vamp  vamp 0 {vdd}
iref  vdda ibias_in 10u
vrefl vrefl 0 0.5
xbias  ibias_in ib0 ib1 ib2 ib3 ib4 ib5 vrefl nref nref0 nref63 0 abp abn vdda 0 bias
iref2  vdda ibias_two 10u
xbias2 ibias_two spare ibsrc ibsnk spare2 spare3 spare4 vrefl nrefsrc nrefsnk 0 0 abp2 abn2 vdda 0 bias

* ---------------------------------------------------------------- bus
* 0.5 V while CX samples, 1.3 V while CY samples
vbus  bus_src 0 pwl(0 0.5 1.2u 0.5 1.25u 1.3)
rbus  bus_src bus 1k

* ---------------------------------------------------------------- switch controls
* Edges of 2 ns through 1 kOhm. CX is sampled from 0.1 to 1.0 us and CY from
* 1.5 to 2.4 us. The amplifier moves to CY at 3 us (up) and back to CX at
* 4.5 us (down).
.param e = 2n
vsx   sx_src  0 pwl(0 0 0.1u 0 {0.1u+e} {vdd} 1.0u {vdd} {1.0u+e} 0)
vsxb  sxb_src 0 pwl(0 {vdd} 0.1u {vdd} {0.1u+e} 0 1.0u 0 {1.0u+e} {vdd})
vsy   sy_src  0 pwl(0 0 1.5u 0 {1.5u+e} {vdd} 2.4u {vdd} {2.4u+e} 0)
vsyb  syb_src 0 pwl(0 {vdd} 1.5u {vdd} {1.5u+e} 0 2.4u 0 {2.4u+e} {vdd})
vmx   mx_src  0 pwl(0 {vdd} 3u {vdd} {3u+e} 0 4.505u 0 {4.505u+e} {vdd})
vmxb  mxb_src 0 pwl(0 0 3u 0 {3u+e} {vdd} 4.505u {vdd} {4.505u+e} 0)
vmy   my_src  0 pwl(0 0 3.005u 0 {3.005u+e} {vdd} 4.5u {vdd} {4.5u+e} 0)
vmyb  myb_src 0 pwl(0 {vdd} 3.005u {vdd} {3.005u+e} 0 4.5u 0 {4.5u+e} {vdd})
rsx   sx_src  sx  1k
rsxb  sxb_src sxb 1k
rsy   sy_src  sy  1k
rsyb  syb_src syb 1k
rmx   mx_src  mx  1k
rmxb  mxb_src mxb 1k
rmy   my_src  my  1k
rmyb  myb_src myb 1k

vhigh hi_src 0 {vdd}
rhigh hi_src hi 1k
rlow  lo     0  1k

* ---------------------------------------------------------------- stepped channel
* trim code 32
xch bus sx sxb sy syb mx mxb my myb
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ out ib1 nref abp abn vamp 0 channel
xladder out far ladder
xtgn out lo cmpin 0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp out hi cmpin vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccmpin cmpin 0 5f
cmux   out   0 10f

* ---------------------------------------------------------------- trim ends
* CX tracks the bus and drives the amplifier throughout, trim codes 0 and 63.
xch0 bus hi lo lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi
+ out0 ib2 nref0 abp abn vdda 0 channel
xch63 bus hi lo lo hi hi lo lo hi
+ hi lo hi lo hi lo hi lo hi lo hi lo
+ out63 ib3 nref63 abp abn vdda 0 channel
xladder0  out0  far0  ladder
xladder63 out63 far63 ladder

* A source resistor of the input pair alone, carrying a known current, gives
* its resistance at the corner. At trim 0 every unit is steered to s2, so R1
* carries the current of M1 alone. At trim 63 R2 carries that of M2 and the
* fixed unit, which adds about 0.07 uA.
irsense 0 rsense 3u
xrsense rsense 0 0 sky130_fd_pr__res_high_po_0p35 L=5.15 mult=1

* ---------------------------------------------------------------- output current limits
* One channel held at 1.3 V and one at 0.5 V, each with its output pulled
* toward the other rail through about 4 kOhm. The demand is several times
* what the output devices give, so each drives its output as far as its
* gates allow and the load current is its peak.
vbushi bushi_src 0 1.3
vbuslo buslo_src 0 0.5
rbushi bushi_src bushi 1k
rbuslo buslo_src buslo 1k
xsrc bushi hi lo lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ outsrc ibsrc nrefsrc abp2 abn2 vdda 0 channel
xsnk buslo hi lo lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ outsnk ibsnk nrefsnk abp2 abn2 vdda 0 channel
xrsrc outsrc loadsrc 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
xrsnk outsnk loadsnk 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
vloadsrc loadsrc 0 0
vloadsnk loadsnk 0 {vdd}

.save v(out) i(vamp) @r.xladder.r1[i] i(vloadsrc) i(vloadsnk) v(rsense)
+ v(xch0.xamp.tail) v(xch0.xamp.s1) v(xch63.xamp.tail) v(xch63.xamp.s2)
.tran 1n 6u 0 2n

.control
set num_threads=1
run

* idle, output held at 0.5 V and at 1.3 V
let supply = -i(vamp)
meas tran idle_low avg supply from = 2.0u to = 2.9u
meas tran idle_high avg supply from = 4.0u to = 4.45u
let idle_low_ua = idle_low * 1e6
let idle_high_ua = idle_high * 1e6
echo "idle_ua = $&idle_low_ua"
echo "idle_ua = $&idle_high_ua"

* output current limits, and the column current of the step for the log
meas tran source_load avg i(vloadsrc) from = 2.0u to = 2.9u
meas tran sink_load avg i(vloadsnk) from = 2.0u to = 2.9u
let source_ua = source_load * 1e6
let sink_ua = -sink_load * 1e6
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
let column = @r.xladder.r1[i]
meas tran column_up max column from = 3.0u to = 4.5u
meas tran column_down min column from = 4.5u to = 6.0u
let column_up_ua = column_up * 1e6
let column_down_ua = column_down * 1e6
echo "column current on the step: $&column_up_ua uA up, $&column_down_ua uA down"

* slew between 20 and 80 % of the step at out
meas tran rise_start when v(out) = 0.66 rise = 1 from = 3.0u
meas tran rise_end when v(out) = 1.14 rise = 1 from = 3.0u
meas tran fall_start when v(out) = 1.14 fall = 1 from = 4.5u
meas tran fall_end when v(out) = 0.66 fall = 1 from = 4.5u
let slew_up = 0.48 / (rise_end - rise_start) / 1e6
let slew_down = 0.48 / (fall_end - fall_start) / 1e6
echo "slew_v_per_us = $&slew_up"
echo "slew_v_per_us = $&slew_down"

* overshoot of the near end over its value before the return step
meas tran out_top max v(out) from = 3.0u to = 4.5u
meas tran out_settled find v(out) at = 4.49u
let overshoot_mv = (out_top - out_settled) * 1e3
echo "overshoot_mv = $&overshoot_mv"

* input pair, the side without switched units, at trim codes 0 and 63
meas tran sense_drop avg v(rsense) from = 0.8u to = 1.1u
let ohms = sense_drop / 3u
let drop0 = v(xch0.xamp.tail) - v(xch0.xamp.s1)
let drop63 = v(xch63.xamp.tail) - v(xch63.xamp.s2)
meas tran pair0_drop avg drop0 from = 0.8u to = 1.1u
meas tran pair63_drop avg drop63 from = 0.8u to = 1.1u
let pair0_ua = pair0_drop / ohms * 1e6
let pair63_ua = pair63_drop / ohms * 1e6
echo "pair_ua = $&pair0_ua"
echo "pair_ua = $&pair63_ua"
.endc
.end
