output amplifier loop gain with column ladder and comparator mux load
* ============================================================================
* output_amp_loop.sp           loop gain of the channel amplifier
* ============================================================================
* The amplifier closes its unity-gain loop inside its own cell, so no wire of
* the loop is reachable from here. The loop gain is taken from the follower's
* own transfer, T = H / (1 - H) with H = v(out) / v(gate), which is exact for a
* pair that sees input and feedback alike and errs by about 1/CMRR otherwise.

.include spice/channel.spice
.include spice/ladder.spice

.param vin = 0.9

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
iref  vdda ibias_in 10u
vrefl vrefl 0 0.5
xbias ibias_in ib0 ib1 ib2 ib3 ib4 ib5 vrefl nref 0 0 0 vdda 0 bias

* ---------------------------------------------------------------- controls
* Static levels through 1 kOhm, CX on the gate and tracking the bus, trim 32.
vhigh hi_src 0 {vdd}
rhigh hi_src hi 1k
rlow  lo     0  1k

* ---------------------------------------------------------------- bus
vbus  bus_src 0 dc {vin} ac 1
rbus  bus_src bus 1k

* ---------------------------------------------------------------- channel
xch bus hi lo lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ out ib0 nref vdda 0 channel

* ---------------------------------------------------------------- loads
xladder out far ladder
* comparator 4:1 mux, one transmission gate closed onto the preamp input
xtgn out hi  cmpin 0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp out lo  cmpin vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load and preamp gate
ccmpin cmpin 0 15f
cmux   out   0 10f

.save v(out) v(xch.gate)

.control
set num_threads=1
foreach level 0.5 1.3
  alterparam vin = $level
  reset
  ac dec 40 1k 1g
  let h     = v(out) / v(xch.gate)
  let loop  = h / (1 - h)
  let gain  = db(loop)
  let phase = cph(loop) * 180 / pi
  meas ac ugf_hz when gain = 0 fall = 1
  meas ac phase_at_ugf find phase at = ugf_hz
  let phase_margin = 180 + phase_at_ugf
  let ugf = ugf_hz / 1e6
  echo "phase_margin_deg = $&phase_margin"
  echo "ugf_mhz = $&ugf"
end
.endc
.end
