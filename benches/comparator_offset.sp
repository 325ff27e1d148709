comparator residual offset after auto-zero
* ============================================================================
* comparator_offset.sp         comparator offset left after auto-zero
* ============================================================================

* ---------------------------------------------------------------- sequence
* As in calibration, the preamp auto-zeroes with no input selected, input 0
* is selected one clock later, and strobes follow. Input 0 then ramps from
* 0.5 mV below the bus to 0.5 mV above it across the strobes, so the first
* strobe that flips the decision gives the residual offset to one ramp step.
.param period=200n edge=1n
.param taz=2.4u tsel={taz+period} tfirst={tsel+2*period}
.param strobe={2*period} count=40 span=1m
.param tlast={tfirst+count*strobe}

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
vddl  vddl 0 {vddl}
ibias vdda ibias_in 10u
vrefl vrefl 0 0.5
xbias ibias_in spare0 spare1 spare2 spare3 spare4 ib_cmp vrefl 0 0 0 0 abp abn vdda 0 bias
rspare0 spare0 vdda 1k
rspare1 spare1 vdda 1k
rspare2 spare2 vdda 1k
rspare3 spare3 vdda 1k
rspare4 spare4 vdda 1k

* ---------------------------------------------------------------- inputs
* The bus comes through the buffer's output resistance, input 0 from a
* channel output.
vbus  bus_src 0 0.9
rbus  bus_src bus 500
vin0  in0_src 0 pwl(0 {0.9-span/2} {tfirst} {0.9-span/2} {tlast} {0.9+span/2})
rin0  in0_src in0 500
cin0  in0 0 10f
vrest rest_src 0 0.9
rrest rest_src rest 500

* ---------------------------------------------------------------- controls
* Each control comes from vddl through 500 ohm and its own level shifter.
vclk  dclk 0 pulse(0 {vddl} {tfirst} {edge} {edge} {period-edge} {strobe})
ven   den  0 {vddl}
vaz   daz  0 pwl(0 {vddl} {taz} {vddl} {taz+edge} 0)
vsel  dsel 0 pwl(0 0 {tsel} 0 {tsel+edge} {vddl})
voff  doff 0 0
rclk  dclk cclk 500
ren   den  cen  500
raz   daz  caz  500
rsel  dsel csel 500
xlclk cclk clk clkb vddl vdda 0 level_shifter
xlen  cen  en  enb  vddl vdda 0 level_shifter
xlaz  caz  az  azb  vddl vdda 0 level_shifter
xls0  csel s0  sb0  vddl vdda 0 level_shifter
xls1  doff s1  sb1  vddl vdda 0 level_shifter
xls2  doff s2  sb2  vddl vdda 0 level_shifter
xls3  doff s3  sb3  vddl vdda 0 level_shifter

* ---------------------------------------------------------------- dut
xcmp in0 rest rest rest bus s0 sb0 s1 sb1 s2 sb2 s3 sb3
+ clk clkb en enb az azb ib_cmp cmp vdda vddl 0 comparator
* The slice_ctrl input that cmp drives, estimated
ccmp cmp 0 5f

.save v(cmp) v(clk) v(vdda) v(vddl) v(in0) v(bus)
.options reltol=1e-4
.tran 5n {tlast+100n}

.control
set num_threads=1
run

* ---------------------------------------------------------------- first flip
* The inputs are read 5 ns ahead of the strobe that flipped, before its
* kickback reaches them.
let half = 0.5*vecmax(v(vddl))
let amid = 0.5*vecmax(v(vdda))
meas tran t_first when v(clk)=$&amid rise=1
meas tran t_second when v(clk)=$&amid rise=2
let t_read = t_first + 150e-9
meas tran first find v(cmp) at=$&t_read
if first gt half
  meas tran t_flip when v(cmp)=$&half fall=1 td=$&t_read
else
  meas tran t_flip when v(cmp)=$&half rise=1 td=$&t_read
end
let spacing = t_second - t_first
let t_strobe = t_first + spacing*floor((t_flip - t_first)/spacing) - 5e-9
meas tran in0_at find v(in0) at=$&t_strobe
meas tran bus_at find v(bus) at=$&t_strobe
let residual = 1000*(in0_at - bus_at)
echo "residual_mv = $&residual"
let residual_abs = abs(residual)
echo "residual_abs_mv = $&residual_abs"
.endc
.end
