buffer_loop: interpolating buffer loop gain on the bare bus and the settle-phase load
* ============================================================================
* buffer_loop.sp              interpolating buffer loop gain and margin
* ============================================================================

.include spice/rdac.spice
.include build/netlist/sampler.spice

* ---------------------------------------------------------------- supplies
vdda    vdda  0  {vdd}
vrefh   vrefh 0  1.3
vrefl   vrefl 0  0.5
vhigh   high  0  {vdd}

* ---------------------------------------------------------------- code 128
* Both copies take tap 32 on vl and tap 33 on vh, with interp all low, so
* every pair sees 0.9 V through the real string and mux impedance.
.subckt code128 vdda vss vl vh high
rsel_on   high on    1k
rsel_off  off  vss   1k
xdac vrefh vrefl
+ off off off off on off off off
+ on on on on off on on on
+ on off off off off off off off
+ off on on on on on on on
+ vh vl vdda vss rdac
.ends code128

* ---------------------------------------------------------------- bias
ibare  vdda nbare  10u
ifull  vdda nfull  10u
xbias_bare nbare bbare b1 b2 b3 b4 b5 vrefl 0 0 0 0 abp_bare abn_bare vdda 0 bias
xbias_full nfull bfull f1 f2 f3 f4 f5 vrefl 0 0 0 0 abp_full abn_full vdda 0 bias

* ---------------------------------------------------------------- bare bus
xsrc_bare vdda 0 vl_bare vh_bare high code128
rilo_bare   ilo_bare 0     1k
rihi_bare   high  ihi_bare 1k
xbare vl_bare vh_bare ilo_bare ihi_bare ilo_bare ihi_bare ilo_bare ihi_bare
+ bus_bare bbare vdda 0 interp_buffer
* Bus wire across four channels and the comparator input, estimated wire load
cbus_bare bus_bare 0 300f
rsoff_bare  off_bare 0     1k
rson_bare   high  on_bare  1k
xs0_bare bus_bare off_bare on_bare off_bare on_bare off_bare on_bare off_bare on_bare g0_bare 0 sampler
xs1_bare bus_bare off_bare on_bare off_bare on_bare off_bare on_bare off_bare on_bare g1_bare 0 sampler
xs2_bare bus_bare off_bare on_bare off_bare on_bare off_bare on_bare off_bare on_bare g2_bare 0 sampler
xs3_bare bus_bare off_bare on_bare off_bare on_bare off_bare on_bare off_bare on_bare g3_bare 0 sampler

* ---------------------------------------------------------------- settle-phase load
* Every sx and sy closed and my high, as in the first clocks of calibration.
xsrc_full vdda 0 vl_full vh_full high code128
rilo_full   ilo_full 0     1k
rihi_full   high  ihi_full 1k
xfull vl_full vh_full ilo_full ihi_full ilo_full ihi_full ilo_full ihi_full
+ bus_full bfull vdda 0 interp_buffer
cbus_full bus_full 0 300f
rsoff_full  off_full 0     1k
rson_full   high  on_full  1k
xs0_full bus_full on_full off_full on_full off_full off_full on_full on_full off_full g0_full 0 sampler
xs1_full bus_full on_full off_full on_full off_full off_full on_full on_full off_full g1_full 0 sampler
xs2_full bus_full on_full off_full on_full off_full off_full on_full on_full off_full g2_full 0 sampler
xs3_full bus_full on_full off_full on_full off_full off_full on_full on_full off_full g3_full 0 sampler

* ---------------------------------------------------------------- injection
* The feedback runs inside the cell, from drv through RFB to the pair gates
* on fb. A current pair across RFB is a series voltage injection and one
* current into drv is a shunt injection, so the two runs give the exact loop
* gain by the general feedback theorem. Both sources carry no DC.
iv_bare 0 xbare.fb  dc 0 ac 1
ii_bare 0 xbare.drv dc 0 ac 0
iv_full 0 xfull.fb  dc 0 ac 1
ii_full 0 xfull.drv dc 0 ac 0

.save v(xbare.fb) v(xbare.drv) v(xfull.fb) v(xfull.drv)

.control
set num_threads=1

* series injection
ac dec 40 10k 1g

* shunt injection
alter iv_bare acmag=0
alter iv_full acmag=0
alter ii_bare acmag=1
alter ii_full acmag=1
ac dec 40 10k 1g

* loop gain, bare bus
let r_bare  = real(ac1.v(xbare.fb)[0] - ac1.v(xbare.drv)[0])
let vx_bare = ac1.v(xbare.drv) - ac2.v(xbare.drv)
let tv_bare = -vx_bare/(vx_bare + r_bare)
let il_bare = (ac2.v(xbare.drv) - ac2.v(xbare.fb))/r_bare
let ti_bare = (1 - il_bare)/il_bare
let t_bare  = (tv_bare*ti_bare - 1)/(tv_bare + ti_bare + 2)
let mag_bare   = db(t_bare)
let phase_bare = 180/pi*cph(t_bare)

* loop gain, settle-phase load
let r_full  = real(ac1.v(xfull.fb)[0] - ac1.v(xfull.drv)[0])
let vx_full = ac1.v(xfull.drv) - ac2.v(xfull.drv)
let tv_full = -vx_full/(vx_full + r_full)
let il_full = (ac2.v(xfull.drv) - ac2.v(xfull.fb))/r_full
let ti_full = (1 - il_full)/il_full
let t_full  = (tv_full*ti_full - 1)/(tv_full + ti_full + 2)
let mag_full   = db(t_full)
let phase_full = 180/pi*cph(t_full)

meas ac ugf_bare   when mag_bare=0
meas ac cross_bare find phase_bare when mag_bare=0
meas ac ugf_full   when mag_full=0
meas ac cross_full find phase_full when mag_full=0

let pm_bare  = 180 + cross_bare
let pm_full  = 180 + cross_full
let mhz_bare = ugf_bare/1e6
let mhz_full = ugf_full/1e6

echo "phase_margin_deg = $&pm_bare"
echo "ugf_mhz = $&mhz_bare"
echo "phase_margin_deg = $&pm_full"
echo "ugf_mhz = $&mhz_full"
.endc

.end
