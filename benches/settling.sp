full-scale settling of one channel at the far end of its column ladder
* ============================================================================
* settling.sp                  channel far-end settling, up and down
* ============================================================================

.include spice/channel.spice
.include spice/ladder.spice

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
iref  vdda ibias_in 10u
vrefl vrefl 0 0.5
xbias ibias_in ib0 ib1 ib2 ib3 ib4 ib5 vrefl nref 0 0 0 abp abn vdda 0 bias

* ---------------------------------------------------------------- bus
* 0.5 V while CX samples, 1.3 V while CY samples
vbus  bus_src 0 pwl(0 0.5 1.2u 0.5 1.25u 1.3)
rbus  bus_src bus 1k

* ---------------------------------------------------------------- switch controls
* Edges of 2 ns through 1 kOhm. CX is sampled from 0.1 to 1.0 us and CY from
* 1.5 to 2.4 us. The amplifier moves to CY at 3 us (up) and back to CX at
* 9 us (down); the falling mux control leads the rising one by 5 ns.
.param e = 2n
vsx   sx_src  0 pwl(0 0 0.1u 0 {0.1u+e} {vdd} 1.0u {vdd} {1.0u+e} 0)
vsxb  sxb_src 0 pwl(0 {vdd} 0.1u {vdd} {0.1u+e} 0 1.0u 0 {1.0u+e} {vdd})
vsy   sy_src  0 pwl(0 0 1.5u 0 {1.5u+e} {vdd} 2.4u {vdd} {2.4u+e} 0)
vsyb  syb_src 0 pwl(0 {vdd} 1.5u {vdd} {1.5u+e} 0 2.4u 0 {2.4u+e} {vdd})
vmx   mx_src  0 pwl(0 {vdd} 3u {vdd} {3u+e} 0 9.005u 0 {9.005u+e} {vdd})
vmxb  mxb_src 0 pwl(0 0 3u 0 {3u+e} {vdd} 9.005u {vdd} {9.005u+e} 0)
vmy   my_src  0 pwl(0 0 3.005u 0 {3.005u+e} {vdd} 9u {vdd} {9u+e} 0)
vmyb  myb_src 0 pwl(0 {vdd} 3.005u {vdd} {3.005u+e} 0 9u 0 {9u+e} {vdd})
rsx   sx_src  sx  1k
rsxb  sxb_src sxb 1k
rsy   sy_src  sy  1k
rsyb  syb_src syb 1k
rmx   mx_src  mx  1k
rmxb  mxb_src mxb 1k
rmy   my_src  my  1k
rmyb  myb_src myb 1k

* trim code 32
vhigh hi_src 0 {vdd}
rhigh hi_src hi 1k
rlow  lo     0  1k

* ---------------------------------------------------------------- channel and load
xch bus sx sxb sy syb mx mxb my myb
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ out ib1 nref abp abn vdda 0 channel
xladder out far ladder
xtgn out lo cmpin 0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp out hi cmpin vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccmpin cmpin 0 5f
cmux   out   0 10f

.save v(far)
.tran 1n 15u 0 2n

.control
set num_threads=1
run
wrdata settling_far.txt v(far)

* up: hand-over at 3.005 us, final value 6 us later
meas tran final_up find v(far) at = 9.0u
let error_up = abs(v(far) - final_up)
meas tran edge_up when error_up = 1.5e-3 cross = last from = 3.005u to = 9.0u
let settle_up = (edge_up - 3.005u) * 1e6
echo "settle_us = $&settle_up"

* down: hand-over at 9.005 us
meas tran final_down find v(far) at = 15.0u
let error_down = abs(v(far) - final_down)
meas tran edge_down when error_down = 1.5e-3 cross = last from = 9.005u to = 15.0u
let settle_down = (edge_down - 9.005u) * 1e6
echo "settle_us = $&settle_down"
.endc
.end
