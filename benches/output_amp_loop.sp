output amplifier loop gain on the column ladder, its near end and no ladder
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
xbias ibias_in ib0 ib1 ib2 ib3 ib4 ib5 vrefl nref nrefn nrefb 0 abp abn vdda 0 bias

* ---------------------------------------------------------------- controls
* Static levels through 1 kOhm, CX on the gate and tracking the bus, trim 32.
vhigh hi_src 0 {vdd}
rhigh hi_src hi 1k
rlow  lo     0  1k

* ---------------------------------------------------------------- bus
* One bus a channel, each through its own 1 kOhm
vbus  bus_src 0 dc {vin} ac 1
rbus  bus_src bus  1k
rnear bus_src busn 1k
rbare bus_src busb 1k

* ---------------------------------------------------------------- channels
* The same channel on three loads: the column ladder, the ladder's near end
* alone (a column cut at the panel edge) and no ladder. Each carries the
* comparator mux and its wire.
xch bus hi lo lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ out ib1 nref abp abn vdda 0 channel
xchn busn hi lo lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ outn ib2 nrefn abp abn vdda 0 channel
xchb busb hi lo lo hi hi lo lo hi
+ lo hi lo hi lo hi lo hi lo hi hi lo
+ outb ib3 nrefb abp abn vdda 0 channel

* ---------------------------------------------------------------- loads
xladder out far ladder
cnear   outn 0 5p
.subckt cmpload out hi lo vdda
* comparator 4:1 mux, one transmission gate closed onto the preamp input
xtgn out hi  cmpin 0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp out lo  cmpin vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load and preamp gate
ccmpin cmpin 0 15f
cmux   out   0 10f
.ends cmpload
xcmp  out  hi lo vdda cmpload
xcmpn outn hi lo vdda cmpload
xcmpb outb hi lo vdda cmpload

.save v(out) v(xch.gate) v(outn) v(xchn.gate) v(outb) v(xchb.gate)

.control
set num_threads=1
foreach level 0.5 1.3
  alterparam vin = $level
  reset
  ac dec 40 1k 1g
  let code = $level * 10
  set tag = "$&code"

  * Each margin is read at the last 0 dB crossing, because a large nulling
  * resistor can lift the loop gain of a light load back above 0 dB at tens
  * of MHz, where the first crossing says nothing.

  * ladder
  let h     = v(out) / v(xch.gate)
  let loop  = h / (1 - h)
  let gain  = db(loop)
  let phase = cph(loop) * 180 / pi
  meas ac ugf_ladder_$tag when gain = 0 fall = last
  meas ac phase_ladder_$tag find phase at = ugf_ladder_$tag
  let phase_margin = 180 + phase_ladder_$tag
  let ugf = ugf_ladder_$tag / 1e6
  echo "ladder at $level V: phase margin $&phase_margin deg, unity gain $&ugf MHz"
  echo "phase_margin_deg = $&phase_margin"
  echo "ugf_mhz = $&ugf"

  * near
  let h     = v(outn) / v(xchn.gate)
  let loop  = h / (1 - h)
  let gain  = db(loop)
  let phase = cph(loop) * 180 / pi
  meas ac ugf_near_$tag when gain = 0 fall = last
  meas ac phase_near_$tag find phase at = ugf_near_$tag
  let phase_margin = 180 + phase_near_$tag
  let ugf = ugf_near_$tag / 1e6
  echo "near at $level V: phase margin $&phase_margin deg, unity gain $&ugf MHz"
  echo "phase_margin_deg = $&phase_margin"

  * bare
  let h     = v(outb) / v(xchb.gate)
  let loop  = h / (1 - h)
  let gain  = db(loop)
  let phase = cph(loop) * 180 / pi
  meas ac ugf_bare_$tag when gain = 0 fall = last
  meas ac phase_bare_$tag find phase at = ugf_bare_$tag
  let phase_margin = 180 + phase_bare_$tag
  let ugf = ugf_bare_$tag / 1e6
  echo "bare at $level V: phase margin $&phase_margin deg, unity gain $&ugf MHz"
  echo "phase_margin_deg = $&phase_margin"
end
.endc
.end
