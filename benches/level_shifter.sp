level shifter delays, output skew and lowest working logic supply
* ============================================================================
* level_shifter.sp             level shifter delay, skew and drive
* ============================================================================

.include spice/rdac.spice
.include build/netlist/sampler.spice

* ---------------------------------------------------------------- supplies
* vlogic is the whole logic domain, so the drive search lowers the kit buffer
* and the shifter's input inverter together.
.param vlogic={vddl}
vdda  vdda 0 {vdd}
vddl  vddl 0 {vlogic}

* ---------------------------------------------------------------- logic drive
.param edge=1n tup=5n thigh=40n
vin   src 0 pulse(0 {vlogic} {tup} {edge} {edge} {thigh-edge} 100n)
rin   src drive 500
xbufm drive 0 0 vddl vddl inm sky130_fd_sc_hd__buf_1
xbufs drive 0 0 vddl vddl ins sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- msb select
* One msb select of the DAC closes a gate in all nine stage-1 muxes, and
* stage 2 passes line 0 to vl.
xlsm  inm sel selb vddl vdda 0 level_shifter
vrefh vrefh 0 1.3
vrefl vrefl 0 0.5
xdac  vrefh vrefl sel 0 0 0 0 0 0 0 selb vdda vdda vdda vdda vdda vdda vdda
+ vdda 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vh vl vdda 0 rdac
* Select wires from the shifters to the DAC, estimated
csel  sel  0 50f
cselb selb 0 50f

* ---------------------------------------------------------------- sample switch
* A sample control drives the 6 um switch on out and its 3.5 um dummy on
* outb, so this copy sees the most unequal load.
xlss  ins sx sxb vddl vdda 0 level_shifter
vbus  bus_src 0 0.9
rbus  bus_src bus 500
xsamp bus sx sxb 0 vdda 0 vdda vdda 0 gate 0 sampler
cgate gate 0 3f
* Control wires to the channel, estimated
csx   sx  0 20f
csxb  sxb 0 20f

* Drain currents of the cross-coupled pair, for the drive margin
.save @m.xlsm.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlsm.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xlsm.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlsm.xm6.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xlss.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlss.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xlss.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xlss.xm6.msky130_fd_pr__pfet_g5v0d10v5[id]
.save v(xlsm.x) v(xlsm.xb) v(xlss.x) v(xlss.xb)
.save v(vdda) v(vddl) v(inm) v(ins) v(sel) v(selb) v(sx) v(sxb)
.options reltol=1e-4

.control
set num_threads=1

* ---------------------------------------------------------------- delays and skew
tran 0.1n 90n
meas tran logic_high find v(vddl) at=1n
meas tran analog_high find v(vdda) at=1n
let lmid = logic_high/2
let amid = analog_high/2

meas tran rise_m  trig v(inm) val=$&lmid rise=1 targ v(sel)  val=$&amid rise=1
meas tran fallb_m trig v(inm) val=$&lmid rise=1 targ v(selb) val=$&amid fall=1
meas tran fall_m  trig v(inm) val=$&lmid fall=1 targ v(sel)  val=$&amid fall=1
meas tran riseb_m trig v(inm) val=$&lmid fall=1 targ v(selb) val=$&amid rise=1
meas tran rise_s  trig v(ins) val=$&lmid rise=1 targ v(sx)   val=$&amid rise=1
meas tran fallb_s trig v(ins) val=$&lmid rise=1 targ v(sxb)  val=$&amid fall=1
meas tran fall_s  trig v(ins) val=$&lmid fall=1 targ v(sx)   val=$&amid fall=1
meas tran riseb_s trig v(ins) val=$&lmid fall=1 targ v(sxb)  val=$&amid rise=1

* ---------------------------------------------------------------- drive margin
* Pull-down over pull-up current in the cross-coupled pair as its contested
* node crosses vdda/2, on both edges. The currents are read from the kit
* device inside each schematic instance (xm3 to xm6), so a renamed device
* fails the run rather than the figure.
meas tran tm_xb when v(xlsm.xb)=$&amid fall=1
meas tran tm_x  when v(xlsm.x)=$&amid fall=1
meas tran pdm_rise find @m.xlsm.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] at=$&tm_xb
meas tran pum_rise find @m.xlsm.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&tm_xb
meas tran pdm_fall find @m.xlsm.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] at=$&tm_x
meas tran pum_fall find @m.xlsm.xm6.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&tm_x
meas tran ts_xb when v(xlss.xb)=$&amid fall=1
meas tran ts_x  when v(xlss.x)=$&amid fall=1
meas tran pds_rise find @m.xlss.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] at=$&ts_xb
meas tran pus_rise find @m.xlss.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&ts_xb
meas tran pds_fall find @m.xlss.xm4.msky130_fd_pr__nfet_g5v0d10v5[id] at=$&ts_x
meas tran pus_fall find @m.xlss.xm6.msky130_fd_pr__pfet_g5v0d10v5[id] at=$&ts_x

echo "msb select load"
let margin = min(abs(pdm_rise/pum_rise), abs(pdm_fall/pum_fall))
echo "drive_margin = $&margin"
let rise_ns = 1e9*rise_m
let fall_ns = 1e9*fall_m
let skew_ns = 1e9*max(abs(rise_m - fallb_m), abs(fall_m - riseb_m))
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"

echo "sample switch load"
let margin = min(abs(pds_rise/pus_rise), abs(pds_fall/pus_fall))
echo "drive_margin = $&margin"
let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
let skew_ns = 1e9*max(abs(rise_s - fallb_s), abs(fall_s - riseb_s))
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "skew_ns = $&skew_ns"

* ---------------------------------------------------------------- lowest logic supply
* Bisection on vlogic, 11 mV at the end. A pass needs all four outputs of
* both copies at their rails 35 ns after each input edge. The search state is
* kept in variables because every tran opens a new plot.
set low = 0.4
set high = "$&logic_high"
let top = 0.9*analog_high
let bottom = 0.1*analog_high
set top = "$&top"
set bottom = "$&bottom"
foreach step 1 2 3 4 5 6 7
  let trial = ($low + $high)/2
  set trial = "$&trial"
  alterparam vlogic = $trial
  reset
  tran 0.5n 90n
  let after_rise = (time gt 40n) and (time lt 45n)
  let after_fall = (time gt 80n) and (time lt 85n)
  let works = vecmin(v(sel)*after_rise + 9*(1 - after_rise)) gt $top
  let works = works and (vecmin(v(sx)*after_rise + 9*(1 - after_rise)) gt $top)
  let works = works and (vecmax(v(selb)*after_rise) lt $bottom)
  let works = works and (vecmax(v(sxb)*after_rise) lt $bottom)
  let works = works and (vecmax(v(sel)*after_fall) lt $bottom)
  let works = works and (vecmax(v(sx)*after_fall) lt $bottom)
  let works = works and (vecmin(v(selb)*after_fall + 9*(1 - after_fall)) gt $top)
  let works = works and (vecmin(v(sxb)*after_fall + 9*(1 - after_fall)) gt $top)
  echo "vlogic $trial V: switches $&works"
  if works
    set high = $trial
  else
    set low = $trial
  end
end
echo "vddl_min_v = $high"
.endc
.end
