* slice.sp: whole slice on transistors, calibration then three driven lines
* ============================================================================
* slice.sp                     calibration, three lines, far-end errors
* ============================================================================

.include spice/rdac.spice
.include spice/channel.spice
.include spice/slice.spice
.include spice/ladder.spice

* ---------------------------------------------------------------- codes
* Codes of the three driven lines, channel 0 first.  Every slot boundary
* has a full-scale step, and every channel shows codes 0, 255 and 128.
.param l1c0=0   l1c1=255 l1c2=0   l1c3=255
.param l2c0=255 l2c1=0   l2c2=255 l2c3=0
.param l3c0=128 l3c1=128 l3c2=128 l3c3=128

* ---------------------------------------------------------------- timing
* Reset is released 0.7 us after power-up.  Calibration ends 114 clocks
* later (23.6 us), so stb comes at 24 us and every 5 us after it.  The
* bytes of a line are written one line ahead of their conversion, and are
* driven the line after that.
.param period=200n edge=1n
.param trel=0.7u tstb=24u tline=5u
.param tw1=10.1u tw2={tstb+1.1u} tw3={tstb+tline+1.1u}
.func bit(x,j) {floor(x/pow(2,j)) - 2*floor(x/pow(2,j+1))}

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
vddl  vddl 0 {vddl}
vrefh rh   0 1.3
vrefl rl   0 0.5
rrefh rh   vrefh 50
rrefl rl   vrefl 50
* The reference current is drawn from vdda, so it counts in idd
ibias vdda ibias 10u

* ---------------------------------------------------------------- clocks and inputs
vclk  clk_src 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
xclkb clk_src 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_2
xdly  clk clk_late vddl 0 clock_delay
vrst  rst_n 0 pwl(0 0 {trel} 0 {trel+edge} {vddl})
vstb  stb 0 pwl(0 0
+ {tstb-period/2} 0 {tstb-period/2+edge} {vddl} {tstb+period/2} {vddl} {tstb+period/2+edge} 0
+ {tstb+1*tline-period/2} 0 {tstb+1*tline-period/2+edge} {vddl} {tstb+1*tline+period/2} {vddl} {tstb+1*tline+period/2+edge} 0
+ {tstb+2*tline-period/2} 0 {tstb+2*tline-period/2+edge} {vddl} {tstb+2*tline+period/2} {vddl} {tstb+2*tline+period/2+edge} 0
+ {tstb+3*tline-period/2} 0 {tstb+3*tline-period/2+edge} {vddl} {tstb+3*tline+period/2} {vddl} {tstb+3*tline+period/2+edge} 0
+ )
vdv   din_valid 0 pwl(0 0 {tw1} 0 {tw1+edge} {vddl} {tw1+4*period} {vddl} {tw1+4*period+edge} 0
+ {tw2} 0 {tw2+edge} {vddl} {tw2+4*period} {vddl} {tw2+4*period+edge} 0
+ {tw3} 0 {tw3+edge} {vddl} {tw3+4*period} {vddl} {tw3+4*period+edge} 0)
* One source a data bit.  Each line's four bytes are written in four clocks,
* channel 0 first, from tw1, tw2 and tw3.
.subckt data_bit out vss j=0
vbit out vss pwl(0 0
+ {tw1} 0 {tw1+edge} {vddl*bit(l1c0,j)}
+ {tw1+1*period} {vddl*bit(l1c0,j)} {tw1+1*period+edge} {vddl*bit(l1c1,j)}
+ {tw1+2*period} {vddl*bit(l1c1,j)} {tw1+2*period+edge} {vddl*bit(l1c2,j)}
+ {tw1+3*period} {vddl*bit(l1c2,j)} {tw1+3*period+edge} {vddl*bit(l1c3,j)}
+ {tw1+4*period} {vddl*bit(l1c3,j)} {tw1+4*period+edge} 0
+ {tw2} 0 {tw2+edge} {vddl*bit(l2c0,j)}
+ {tw2+1*period} {vddl*bit(l2c0,j)} {tw2+1*period+edge} {vddl*bit(l2c1,j)}
+ {tw2+2*period} {vddl*bit(l2c1,j)} {tw2+2*period+edge} {vddl*bit(l2c2,j)}
+ {tw2+3*period} {vddl*bit(l2c2,j)} {tw2+3*period+edge} {vddl*bit(l2c3,j)}
+ {tw2+4*period} {vddl*bit(l2c3,j)} {tw2+4*period+edge} 0
+ {tw3} 0 {tw3+edge} {vddl*bit(l3c0,j)}
+ {tw3+1*period} {vddl*bit(l3c0,j)} {tw3+1*period+edge} {vddl*bit(l3c1,j)}
+ {tw3+2*period} {vddl*bit(l3c1,j)} {tw3+2*period+edge} {vddl*bit(l3c2,j)}
+ {tw3+3*period} {vddl*bit(l3c2,j)} {tw3+3*period+edge} {vddl*bit(l3c3,j)}
+ {tw3+4*period} {vddl*bit(l3c3,j)} {tw3+4*period+edge} 0
+ )
.ends data_bit
xd0 din0 0 data_bit j=0
xd1 din1 0 data_bit j=1
xd2 din2 0 data_bit j=2
xd3 din3 0 data_bit j=3
xd4 din4 0 data_bit j=4
xd5 din5 0 data_bit j=5
xd6 din6 0 data_bit j=6
xd7 din7 0 data_bit j=7

* ---------------------------------------------------------------- logic
* Every input crosses at half of vddl, so the bridge never reports an
* unknown level; Verilog would take 0 to X and X to 1 as two edges.
aadc [ clk clk_late rst_n stb din7 din6 din5 din4 din3 din2 din1 din0 din_valid cmp ] [ d_clk
+ d_clk_late d_rst_n d_stb d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_din_valid d_cmp
+ ] to_logic
.model to_logic adc_bridge in_low='vddl/2' in_high='vddl/2'
actrl [ d_clk d_clk_late d_rst_n d_stb d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ d_din_valid d_cmp ] [ d_ctl59 d_ctl58 d_ctl57 d_ctl56 d_ctl55 d_ctl54 d_ctl53 d_ctl52 d_ctl51
+ d_ctl50 d_ctl49 d_ctl48 d_ctl47 d_ctl46 d_ctl45 d_ctl44 d_ctl43 d_ctl42 d_ctl41 d_ctl40 d_ctl39
+ d_ctl38 d_ctl37 d_ctl36 d_ctl35 d_ctl34 d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27
+ d_ctl26 d_ctl25 d_ctl24 d_ctl23 d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17 d_ctl16 d_ctl15
+ d_ctl14 d_ctl13 d_ctl12 d_ctl11 d_ctl10 d_ctl9 d_ctl8 d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2
+ d_ctl1 d_ctl0 d_cal_done ] slice_ctrl
.model slice_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/slice_ctrl.vvp"]
adac [ d_ctl59 d_ctl58 d_ctl57 d_ctl56 d_ctl55 d_ctl54 d_ctl53 d_ctl52 d_ctl51 d_ctl50 d_ctl49
+ d_ctl48 d_ctl47 d_ctl46 d_ctl45 d_ctl44 d_ctl43 d_ctl42 d_ctl41 d_ctl40 d_ctl39 d_ctl38 d_ctl37
+ d_ctl36 d_ctl35 d_ctl34 d_ctl33 d_ctl32 d_ctl31 d_ctl30 d_ctl29 d_ctl28 d_ctl27 d_ctl26 d_ctl25
+ d_ctl24 d_ctl23 d_ctl22 d_ctl21 d_ctl20 d_ctl19 d_ctl18 d_ctl17 d_ctl16 d_ctl15 d_ctl14 d_ctl13
+ d_ctl12 d_ctl11 d_ctl10 d_ctl9 d_ctl8 d_ctl7 d_ctl6 d_ctl5 d_ctl4 d_ctl3 d_ctl2 d_ctl1 d_ctl0
+ d_cal_done ] [ d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39
+ d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15
+ d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cal_done ] to_analog
.model to_analog dac_bridge out_low=0 out_high='vddl' t_rise=0.2n t_fall=0.2n

* ---------------------------------------------------------------- logic edge
* Kit buffers on vddl give every control a real edge into the level shifters.
xb0 d0 0 0 vddl vddl c0 sky130_fd_sc_hd__buf_1
xb1 d1 0 0 vddl vddl c1 sky130_fd_sc_hd__buf_1
xb2 d2 0 0 vddl vddl c2 sky130_fd_sc_hd__buf_1
xb3 d3 0 0 vddl vddl c3 sky130_fd_sc_hd__buf_1
xb4 d4 0 0 vddl vddl c4 sky130_fd_sc_hd__buf_1
xb5 d5 0 0 vddl vddl c5 sky130_fd_sc_hd__buf_1
xb6 d6 0 0 vddl vddl c6 sky130_fd_sc_hd__buf_1
xb7 d7 0 0 vddl vddl c7 sky130_fd_sc_hd__buf_1
xb8 d8 0 0 vddl vddl c8 sky130_fd_sc_hd__buf_1
xb9 d9 0 0 vddl vddl c9 sky130_fd_sc_hd__buf_1
xb10 d10 0 0 vddl vddl c10 sky130_fd_sc_hd__buf_1
xb11 d11 0 0 vddl vddl c11 sky130_fd_sc_hd__buf_1
xb12 d12 0 0 vddl vddl c12 sky130_fd_sc_hd__buf_1
xb13 d13 0 0 vddl vddl c13 sky130_fd_sc_hd__buf_1
xb14 d14 0 0 vddl vddl c14 sky130_fd_sc_hd__buf_1
xb15 d15 0 0 vddl vddl c15 sky130_fd_sc_hd__buf_1
xb16 d16 0 0 vddl vddl c16 sky130_fd_sc_hd__buf_1
xb17 d17 0 0 vddl vddl c17 sky130_fd_sc_hd__buf_1
xb18 d18 0 0 vddl vddl c18 sky130_fd_sc_hd__buf_1
xb19 d19 0 0 vddl vddl c19 sky130_fd_sc_hd__buf_1
xb20 d20 0 0 vddl vddl c20 sky130_fd_sc_hd__buf_1
xb21 d21 0 0 vddl vddl c21 sky130_fd_sc_hd__buf_1
xb22 d22 0 0 vddl vddl c22 sky130_fd_sc_hd__buf_1
xb23 d23 0 0 vddl vddl c23 sky130_fd_sc_hd__buf_1
xb24 d24 0 0 vddl vddl c24 sky130_fd_sc_hd__buf_1
xb25 d25 0 0 vddl vddl c25 sky130_fd_sc_hd__buf_1
xb26 d26 0 0 vddl vddl c26 sky130_fd_sc_hd__buf_1
xb27 d27 0 0 vddl vddl c27 sky130_fd_sc_hd__buf_1
xb28 d28 0 0 vddl vddl c28 sky130_fd_sc_hd__buf_1
xb29 d29 0 0 vddl vddl c29 sky130_fd_sc_hd__buf_1
xb30 d30 0 0 vddl vddl c30 sky130_fd_sc_hd__buf_1
xb31 d31 0 0 vddl vddl c31 sky130_fd_sc_hd__buf_1
xb32 d32 0 0 vddl vddl c32 sky130_fd_sc_hd__buf_1
xb33 d33 0 0 vddl vddl c33 sky130_fd_sc_hd__buf_1
xb34 d34 0 0 vddl vddl c34 sky130_fd_sc_hd__buf_1
xb35 d35 0 0 vddl vddl c35 sky130_fd_sc_hd__buf_1
xb36 d36 0 0 vddl vddl c36 sky130_fd_sc_hd__buf_1
xb37 d37 0 0 vddl vddl c37 sky130_fd_sc_hd__buf_1
xb38 d38 0 0 vddl vddl c38 sky130_fd_sc_hd__buf_1
xb39 d39 0 0 vddl vddl c39 sky130_fd_sc_hd__buf_1
xb40 d40 0 0 vddl vddl c40 sky130_fd_sc_hd__buf_1
xb41 d41 0 0 vddl vddl c41 sky130_fd_sc_hd__buf_1
xb42 d42 0 0 vddl vddl c42 sky130_fd_sc_hd__buf_1
xb43 d43 0 0 vddl vddl c43 sky130_fd_sc_hd__buf_1
xb44 d44 0 0 vddl vddl c44 sky130_fd_sc_hd__buf_1
xb45 d45 0 0 vddl vddl c45 sky130_fd_sc_hd__buf_1
xb46 d46 0 0 vddl vddl c46 sky130_fd_sc_hd__buf_1
xb47 d47 0 0 vddl vddl c47 sky130_fd_sc_hd__buf_1
xb48 d48 0 0 vddl vddl c48 sky130_fd_sc_hd__buf_1
xb49 d49 0 0 vddl vddl c49 sky130_fd_sc_hd__buf_1
xb50 d50 0 0 vddl vddl c50 sky130_fd_sc_hd__buf_1
xb51 d51 0 0 vddl vddl c51 sky130_fd_sc_hd__buf_1
xb52 d52 0 0 vddl vddl c52 sky130_fd_sc_hd__buf_1
xb53 d53 0 0 vddl vddl c53 sky130_fd_sc_hd__buf_1
xb54 d54 0 0 vddl vddl c54 sky130_fd_sc_hd__buf_1
xb55 d55 0 0 vddl vddl c55 sky130_fd_sc_hd__buf_1
xb56 d56 0 0 vddl vddl c56 sky130_fd_sc_hd__buf_1
xb57 d57 0 0 vddl vddl c57 sky130_fd_sc_hd__buf_1
xb58 d58 0 0 vddl vddl c58 sky130_fd_sc_hd__buf_1
xb59 d59 0 0 vddl vddl c59 sky130_fd_sc_hd__buf_1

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

.save v(vddl) v(rst_n) v(cal_done) v(c31) v(xdut.bus) i(vdda)
.save v(out0) v(out1) v(out2) v(out3) v(far0) v(far1) v(far2) v(far3)
.save v(c36) v(c37) v(c38) v(c39) v(c40) v(c41) v(c42) v(c43) v(c44) v(c45) v(c46) v(c47) v(c48) v(c49) v(c50) v(c51) v(c52) v(c53) v(c54) v(c55) v(c56) v(c57) v(c58) v(c59)
.save v(k10) v(k11) v(k12) v(k13) v(k20) v(k21) v(k22) v(k23) v(k30) v(k31) v(k32) v(k33)

* ngspice drops trtol to 1 for a deck with XSPICE devices, which more than
* doubles the run.  xtrtol keeps SPICE's 7, and chgtol is lowered so that the
* femtocoulomb charges of the sampling switches still bound the time step.
* The far-end errors then stay within 0.1 mV of a run at trtol 1.
.options klu xtrtol=7 chgtol=1e-15
.control
tran 10n 44u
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
* Line k ends at 28.98 + 5k us; entry 4(k-1)+c is channel c of line k.
let codes = vector(12)
let fars = vector(12)
foreach line 1 2 3
  let t_end = 28.98e-6 + 5e-6*$line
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

* supply current over the three driven lines
meas tran idd_avg avg i(vdda) from=29e-6 to=44e-6
let idd = -1000*idd_avg
echo "idd_ma = $&idd"
.endc
.end
