output amplifier trim sweep in unity gain on the column ladder
* ============================================================================
* trim_sweep.sp                offset against trim code, range and steps
* ============================================================================

.include spice/channel.spice
.include spice/ladder.spice

* ---------------------------------------------------------------- codes
* One code every 2 us, read 20 ns before the next. The first segment at
* mid code lets the loop and the ladder settle from power-up.
.param hold=2u e=1n
.param c0=32 c1=0 c2=1 c3=2 c4=3 c5=4 c6=7 c7=8 c8=15 c9=16 c10=31 c11=32 c12=33 c13=47 c14=48 c15=62 c16=63
.func bit(x,j) {floor(x/pow(2,j)) - 2*floor(x/pow(2,j+1))}

* ---------------------------------------------------------------- supplies
vdda  vdda  0 {vdd}
vddl  vddl  0 {vddl}
vrefl vrefl 0 0.5
iref  vdda ibias_in 10u
xbias ibias_in ib0 ib1 ib2 ib3 ib4 ib5 vrefl nref 0 0 0 abp abn vdda 0 bias

* ---------------------------------------------------------------- trim bits
* Each bit comes from vddl through 500 Ohm and its own level shifter.
.subckt trimbit out outb vddl vdda vss j=0
vin drive vss pwl(0 {vddl*bit(c0,j)}
+ {1*hold} {vddl*bit(c0,j)} {1*hold+e} {vddl*bit(c1,j)}
+ {2*hold} {vddl*bit(c1,j)} {2*hold+e} {vddl*bit(c2,j)}
+ {3*hold} {vddl*bit(c2,j)} {3*hold+e} {vddl*bit(c3,j)}
+ {4*hold} {vddl*bit(c3,j)} {4*hold+e} {vddl*bit(c4,j)}
+ {5*hold} {vddl*bit(c4,j)} {5*hold+e} {vddl*bit(c5,j)}
+ {6*hold} {vddl*bit(c5,j)} {6*hold+e} {vddl*bit(c6,j)}
+ {7*hold} {vddl*bit(c6,j)} {7*hold+e} {vddl*bit(c7,j)}
+ {8*hold} {vddl*bit(c7,j)} {8*hold+e} {vddl*bit(c8,j)}
+ {9*hold} {vddl*bit(c8,j)} {9*hold+e} {vddl*bit(c9,j)}
+ {10*hold} {vddl*bit(c9,j)} {10*hold+e} {vddl*bit(c10,j)}
+ {11*hold} {vddl*bit(c10,j)} {11*hold+e} {vddl*bit(c11,j)}
+ {12*hold} {vddl*bit(c11,j)} {12*hold+e} {vddl*bit(c12,j)}
+ {13*hold} {vddl*bit(c12,j)} {13*hold+e} {vddl*bit(c13,j)}
+ {14*hold} {vddl*bit(c13,j)} {14*hold+e} {vddl*bit(c14,j)}
+ {15*hold} {vddl*bit(c14,j)} {15*hold+e} {vddl*bit(c15,j)}
+ {16*hold} {vddl*bit(c15,j)} {16*hold+e} {vddl*bit(c16,j)})
rin  drive in 500
xls  in out outb vddl vdda vss level_shifter
.ends trimbit

xbit0 t0 tb0 vddl vdda 0 trimbit j=0
xbit1 t1 tb1 vddl vdda 0 trimbit j=1
xbit2 t2 tb2 vddl vdda 0 trimbit j=2
xbit3 t3 tb3 vddl vdda 0 trimbit j=3
xbit4 t4 tb4 vddl vdda 0 trimbit j=4
xbit5 t5 tb5 vddl vdda 0 trimbit j=5

* ---------------------------------------------------------------- sampler controls
* CX tracks the bus and drives the amplifier gate throughout.
vhigh hi_src 0 {vdd}
rhigh hi_src hi 1k
rlow  lo     0  1k

* ---------------------------------------------------------------- bus
vbus  bus_src 0 0.9
rbus  bus_src bus 1k

* ---------------------------------------------------------------- channel and load
xch bus hi lo lo hi hi lo lo hi
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5
+ out ib1 nref abp abn vdda 0 channel
xladder out far ladder
xtgn out lo cmpin 0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp out hi cmpin vdda sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccmpin cmpin 0 5f
cmux   out   0 10f

.save v(out) v(xch.gate)
* Gear integration, because trapezoidal integration leaves a false tail of
* up to 0.2 mV on the nanoampere trim nodes after each carry.
.options method=gear
.tran 1n 34u 0 2n

.control
set num_threads=1
run
let offset = v(out) - v(xch.gate)
meas tran os0 find offset at=1.98u
meas tran os1 find offset at=3.98u
meas tran os2 find offset at=5.98u
meas tran os3 find offset at=7.98u
meas tran os4 find offset at=9.98u
meas tran os5 find offset at=11.98u
meas tran os6 find offset at=13.98u
meas tran os7 find offset at=15.98u
meas tran os8 find offset at=17.98u
meas tran os9 find offset at=19.98u
meas tran os10 find offset at=21.98u
meas tran os11 find offset at=23.98u
meas tran os12 find offset at=25.98u
meas tran os13 find offset at=27.98u
meas tran os14 find offset at=29.98u
meas tran os15 find offset at=31.98u
meas tran os16 find offset at=33.98u

* ---------------------------------------------------------------- figures
let mid   = os11 * 1000
let low   = (os11 - os1) * 1000
let high  = (os16 - os11) * 1000
echo "offset_mv = $&mid"
echo "trim_low_mv = $&low"
echo "trim_high_mv = $&high"

let step = (os2 - os1) * 1000
echo "code 0 to 1"
echo "step_mv = $&step"
let step = (os3 - os2) * 1000
echo "code 1 to 2"
echo "step_mv = $&step"
let step = (os4 - os3) * 1000
echo "code 2 to 3"
echo "step_mv = $&step"
let step = (os5 - os4) * 1000
echo "code 3 to 4"
echo "step_mv = $&step"
let step = (os7 - os6) * 1000
echo "code 7 to 8"
echo "step_mv = $&step"
let step = (os9 - os8) * 1000
echo "code 15 to 16"
echo "step_mv = $&step"
let step = (os11 - os10) * 1000
echo "code 31 to 32"
echo "step_mv = $&step"
let step = (os12 - os11) * 1000
echo "code 32 to 33"
echo "step_mv = $&step"
let step = (os14 - os13) * 1000
echo "code 47 to 48"
echo "step_mv = $&step"
let step = (os16 - os15) * 1000
echo "code 62 to 63"
echo "step_mv = $&step"
.endc
.end
