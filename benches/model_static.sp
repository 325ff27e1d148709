model parameters: string taps, buffer and amplifier offsets, trim step
* ============================================================================
* model_static.sp              settled levels for the model parameters
* ============================================================================

.include spice/ladder.spice

* ---------------------------------------------------------------- sequence
* A stepped transient stands in for a DC sweep, whose every point needed
* gmin stepping. The level vl steps through 0.5, 0.7, 1.1, 1.3 and 0.9 V,
* one span each. Within a span the buffer takes the four interpolation
* steps in turn, each for one dwell, and the channel, at trim 32, follows
* vl. Two more spans at 0.9 V hold trim 24 and then trim 40. Every value
* is read at the end of its dwell.
.param dwell=0.5u span={4*dwell} unit=12.5m edge=1n
.func bit(x,j) {floor(x/pow(2,j)) - 2*floor(x/pow(2,j+1))}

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

* ---------------------------------------------------------------- string
* The taps with the corner's resistors, fed through the benches' 50 Ohm
* reference sources
xstring vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vrefh 0
+ rstring

* ---------------------------------------------------------------- buffer
vlevel vl 0 pwl(0 0.5 {span} 0.5 {span+edge} 0.7 {2*span} 0.7 {2*span+edge} 1.1
+ {3*span} 1.1 {3*span+edge} 1.3 {4*span} 1.3 {4*span+edge} 0.9)
vunit vh vl {unit}
.subckt step_drive on off vss first=1
von  on  vss pulse(0 {vdd} {first*dwell} {edge} {edge} {(4-first)*dwell-edge} {span})
voff off vss pulse({vdd} 0 {first*dwell} {edge} {edge} {(4-first)*dwell-edge} {span})
.ends step_drive
xi0 i0 i0b 0 step_drive first=1
xi1 i1 i1b 0 step_drive first=2
xi2 i2 i2b 0 step_drive first=3
xbuf vl vh i0 i0b i1 i1b i2 i2b bus ib_buf vdda 0 interp_buffer
cbus bus 0 100f

* ---------------------------------------------------------------- channel
* CX tracks vl and drives the gate, so the gate sits at vl.
vhigh hi 0 {vdd}
xch vl hi 0 0 hi hi 0 0 hi
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5 out ib_ch nref abp abn vdda 0 channel
xlad out far ladder
.subckt trim_drive on off vss j=0
von  on  vss pwl(0 {vdd*bit(32,j)} {5*span} {vdd*bit(32,j)} {5*span+edge} {vdd*bit(24,j)}
+ {6*span} {vdd*bit(24,j)} {6*span+edge} {vdd*bit(40,j)})
voff off vss pwl(0 {vdd*(1-bit(32,j))} {5*span} {vdd*(1-bit(32,j))} {5*span+edge} {vdd*(1-bit(24,j))}
+ {6*span} {vdd*(1-bit(24,j))} {6*span+edge} {vdd*(1-bit(40,j))})
.ends trim_drive
xt0 t0 tb0 0 trim_drive j=0
xt1 t1 tb1 0 trim_drive j=1
xt2 t2 tb2 0 trim_drive j=2
xt3 t3 tb3 0 trim_drive j=3
xt4 t4 tb4 0 trim_drive j=4
xt5 t5 tb5 0 trim_drive j=5

.save v(vl) v(bus) v(out) v(vrefl) v(vrefh) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18)
+ v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39) v(tap40)
+ v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48) v(tap49) v(tap50) v(tap51)
+ v(tap52) v(tap53) v(tap54) v(tap55) v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62)
+ v(tap63)
.control
set num_threads=1
tran 10n 14u
* Levels in the order of the spans, buffer read after each dwell
foreach span 0 1 2 3 4
  foreach steps 0 1 2 3
    let at = ($span*4 + $steps + 1)*0.5e-6 - 2e-9
    meas tran bus_$span$steps find v(bus) at=$&at
    meas tran vl_$span$steps find v(vl) at=$&at
  end
  let at = ($span + 1)*2e-6 - 2e-9
  meas tran out_$span find v(out) at=$&at
end
meas tran out_low  find v(out) at=11.998u
meas tran out_high find v(out) at=13.998u
meas tran vl_trim  find v(vl)  at=13.998u
* String taps, and both ends behind their source resistors
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
+ 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  meas tran tap_$tap find v(tap$tap) at=1u
end
meas tran tap_0  find v(vrefl) at=1u
meas tran tap_64 find v(vrefh) at=1u
.endc
.end
