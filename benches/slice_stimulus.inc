* ============================================================================
* slice_stimulus.inc           codes, timing, inputs and slice_ctrl
* ============================================================================

* ---------------------------------------------------------------- codes
* Codes of the three driven lines, channel 0 first.  Every slot boundary
* has a full-scale step, and every channel shows codes 0, 255 and 128.
.param l1c0=0   l1c1=255 l1c2=0   l1c3=255
.param l2c0=255 l2c1=0   l2c2=255 l2c3=0
.param l3c0=128 l3c1=128 l3c2=128 l3c3=128

* ---------------------------------------------------------------- timing
* Reset is released 0.7 us after power-up.  Calibration ends 90 clocks
* later (18.8 us), so stb comes at 19.2 us and every 5 us after it.  The
* bytes of a line are written one line ahead of their conversion, and are
* driven the line after that.
.param period=200n edge=1n
.param trel=0.7u tstb=19.2u tline=5u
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
