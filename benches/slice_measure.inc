* ============================================================================
* slice_measure.inc            logic edge, slice, loads and measurements
* ============================================================================

* ---------------------------------------------------------------- logic edge
* The bridge edges reach every level shifter through 2.7 kOhm, the output
* resistance of a sky130_fd_sc_hd__buf_1 at ss, -40 C and 1.62 V. Kit buffers
* here would add 240 transistors to every time point of the slice.
rb0 d0 c0 2.7k
rb1 d1 c1 2.7k
rb2 d2 c2 2.7k
rb3 d3 c3 2.7k
rb4 d4 c4 2.7k
rb5 d5 c5 2.7k
rb6 d6 c6 2.7k
rb7 d7 c7 2.7k
rb8 d8 c8 2.7k
rb9 d9 c9 2.7k
rb10 d10 c10 2.7k
rb11 d11 c11 2.7k
rb12 d12 c12 2.7k
rb13 d13 c13 2.7k
rb14 d14 c14 2.7k
rb15 d15 c15 2.7k
rb16 d16 c16 2.7k
rb17 d17 c17 2.7k
rb18 d18 c18 2.7k
rb19 d19 c19 2.7k
rb20 d20 c20 2.7k
rb21 d21 c21 2.7k
rb22 d22 c22 2.7k
rb23 d23 c23 2.7k
rb24 d24 c24 2.7k
rb25 d25 c25 2.7k
rb26 d26 c26 2.7k
rb27 d27 c27 2.7k
rb28 d28 c28 2.7k
rb29 d29 c29 2.7k
rb30 d30 c30 2.7k
rb31 d31 c31 2.7k
rb32 d32 c32 2.7k
rb33 d33 c33 2.7k
rb34 d34 c34 2.7k
rb35 d35 c35 2.7k
rb36 d36 c36 2.7k
rb37 d37 c37 2.7k
rb38 d38 c38 2.7k
rb39 d39 c39 2.7k
rb40 d40 c40 2.7k
rb41 d41 c41 2.7k
rb42 d42 c42 2.7k
rb43 d43 c43 2.7k
rb44 d44 c44 2.7k
rb45 d45 c45 2.7k
rb46 d46 c46 2.7k
rb47 d47 c47 2.7k
rb48 d48 c48 2.7k
rb49 d49 c49 2.7k
rb50 d50 c50 2.7k
rb51 d51 c51 2.7k
rb52 d52 c52 2.7k
rb53 d53 c53 2.7k
rb54 d54 c54 2.7k
rb55 d55 c55 2.7k
rb56 d56 c56 2.7k
rb57 d57 c57 2.7k
rb58 d58 c58 2.7k
rb59 d59 c59 2.7k

* ---------------------------------------------------------------- slice and loads
xdut vdda vddl 0 vrefh vrefl ibias
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29
+ c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59
+ cmp out0 out1 out2 out3 slice
xlad0 out0 far0 ladder
xlad1 out1 far1 ladder
xlad2 out2 far2 ladder
xlad3 out3 far3 ladder

* ---------------------------------------------------------------- measurement
* The codes are carried on nodes so that the control section can read them.
vk10 k10 0 {l1c0}
vk11 k11 0 {l1c1}
vk12 k12 0 {l1c2}
vk13 k13 0 {l1c3}
vk20 k20 0 {l2c0}
vk21 k21 0 {l2c1}
vk22 k22 0 {l2c2}
vk23 k23 0 {l2c3}
vk30 k30 0 {l3c0}
vk31 k31 0 {l3c1}
vk32 k32 0 {l3c2}
vk33 k33 0 {l3c3}

.save v(vddl) v(rst_n) v(cal_done) v(vdda) v(xdut.h19) v(xdut.h23) v(xdut.h22) v(xdut.h26) v(c31) v(xdut.bus) i(vdda)
.save v(out0) v(out1) v(out2) v(out3) v(far0) v(far1) v(far2) v(far3)
.save v(c36) v(c37) v(c38) v(c39) v(c40) v(c41) v(c42) v(c43) v(c44) v(c45) v(c46) v(c47) v(c48) v(c49) v(c50) v(c51) v(c52) v(c53) v(c54) v(c55) v(c56) v(c57) v(c58) v(c59)
.save v(k10) v(k11) v(k12) v(k13) v(k20) v(k21) v(k22) v(k23) v(k30) v(k31) v(k32) v(k33)

* ngspice drops trtol to 1 for a deck with XSPICE devices, which more than
* doubles the run.  xtrtol keeps SPICE's 7, and chgtol is lowered so that the
* femtocoulomb charges of the sampling switches still bound the time step.
* The far-end errors then stay within 0.12 mV of a run at trtol 1.
.options klu xtrtol=7 chgtol=3e-15
.control
tran 10n 39.2u
let half = 0.5*vecmax(v(vddl))

* calibration time
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let cal_us = 1e6*(t_done - t_release)
echo "cal_time_us = $&cal_us"

* offsets before trim, read as the auto-zero ends
meas tran t_settled when v(c31)=$&half fall=1
let t_read = t_settled - 2e-9
let offsets = vector(4)
foreach ch 0 1 2 3
  let diff$ch = v(out$ch) - v(xdut.bus)
  meas tran off$ch find diff$ch at=$&t_read
  let offsets[$ch] = 1000*off$ch
end
let offset_worst = vecmax(abs(offsets))
echo "offsets before trim (mV): $&offsets"
echo "offset_untrimmed_mv = $&offset_worst"

* final trim codes
* Channel k's trim bits are c(36+6k) to c(41+6k), LSB first.
let t_trim = t_done + 100e-9
foreach ch 0 1 2 3
  let trim$ch = 0
  foreach b 0 1 2 3 4 5
    let bit_node = 36 + 6*$ch + $b
    set node = "$&bit_node"
    meas tran level$ch$b find v(c$node) at=$&t_trim
    let trim$ch = trim$ch + 2^$b*(level$ch$b gt half)
  end
  let trim_code = trim$ch
  echo "trim$ch = $&trim_code"
end

* far-end errors at the end of each driven line
* Line k ends at 24.18 + 5k us; entry 4(k-1)+c is channel c of line k.
let codes = vector(12)
let fars = vector(12)
foreach line 1 2 3
  let t_end = 24.18e-6 + 5e-6*$line
  foreach ch 0 1 2 3
    let index = 4*($line - 1) + $ch
    meas tran far$line$ch find v(far$ch) at=$&t_end
    meas tran code$line$ch find v(k$line$ch) at=$&t_end
    let fars[index] = far$line$ch
    let codes[index] = code$line$ch
  end
end
let errors = 1000*(fars - (0.5 + 3.125e-3*codes))
echo "codes:         $&codes"
echo "errors (mV):   $&errors"
let error_worst = vecmax(abs(errors))
echo "output_error_mv = $&error_worst"

* deviation across channels at codes 0, 128 and 255
* A code counts only where every channel shows it in some line, so that
* codes that reach fewer channels give no figure rather than a zero.
let channel_of = vector(12) - 4*floor(vector(12)/4)
let deviation = -1
foreach code 0 128 255
  let hit = codes eq $code
  let reached = 0
  foreach ch 0 1 2 3
    let reached = reached + (vecmax(hit*(channel_of eq $ch)) gt 0)
  end
  if reached eq 4
    let spread = 1000*(vecmax(fars*hit - 10*(1-hit)) - vecmin(fars*hit + 10*(1-hit)))
    if spread > deviation
      let deviation = spread
    end
  end
end
if deviation < 0
  echo "no code of 0, 128 or 255 reaches all four channels, so there is no deviation figure"
else
  echo "deviation_mv = $&deviation"
end

* bus in the first slot of the third line
* The third line is converted from 29.4 us, and its code 128 follows code 0
* of the second, the only step of the run onto the string's mid-scale taps.
* The bus is read 2 ns before the gate of channel 0's sample switch (sx0
* or sy0) falls through 90 % of vdda, and again 2 ns before the gate of
* channel 3 does at the end of slot 4.  The reads must come before the
* fall, since the kick of a falling gate differs from one channel to the
* next under mismatch by a few millivolts.  The two reads compare only
* where channels 0 and 3 hold the same code in that line, so other codes
* (make typ) give no figure rather than the step between two codes.
let first_code = codes[8]
let last_code = codes[11]
if first_code ne last_code
  echo "channels 0 and 3 hold codes $&first_code and $&last_code in the third line, so there is no first-slot figure"
else
  let gate_edge = 0.9*vecmax(v(vdda))
  let t_open = 1
  let t_late = 1
  foreach node 19 23 22 26
    let fall$node = 1
    meas tran fall$node when v(xdut.h$node)=$&gate_edge fall=1 td=29.45e-6
  end
  foreach node 19 23
    if fall$node < t_open
      let t_open = fall$node
    end
  end
  foreach node 22 26
    if fall$node < t_late
      let t_late = fall$node
    end
  end
  if t_open lt 1 and t_late lt 1
    let t_open = t_open - 2e-9
    let t_late = t_late - 2e-9
    meas tran bus_open find v(xdut.bus) at=$&t_open
    meas tran bus_late find v(xdut.bus) at=$&t_late
    let first_slot = 1000*(bus_open - bus_late)
    echo "first_slot_bus_mv = $&first_slot"
  else
    echo "channel 0 or channel 3 never opened its sample switch in the third line"
  end
end

* supply current over the three driven lines
meas tran idd_avg avg i(vdda) from=24.2e-6 to=39.2e-6
let idd = -1000*idd_avg
echo "idd_ma = $&idd"
.endc
