output amplifier trim range at codes 0, 32 and 63
* ============================================================================
* trim_range.sp                output amplifier trim range and step
* ============================================================================

.include spice/channel.spice
.include spice/ladder.spice

.param code=32
.func bit(x,j) {floor(x/pow(2,j)) - 2*floor(x/pow(2,j+1))}

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
iref  vdda ibias_in 10u
xbias ibias_in ib0 ib1 ib2 ib3 ib4 ib5 vdda 0 bias
rib1  ib1 vdda 1k
rib2  ib2 vdda 1k
rib3  ib3 vdda 1k
rib4  ib4 vdda 1k
rib5  ib5 vdda 1k

* ---------------------------------------------------------------- bus
* Mid code through the buffer's output resistance. CX samples and drives
* the amplifier throughout, so its gate sits on the bus.
vbus  bus_src 0 0.9
rbus  bus_src bus 500
vhigh hi_src 0 {vdd}
rhigh hi_src hi 1k
rlow  lo 0 1k

* ---------------------------------------------------------------- trim bits
.subckt trimbit t tb vss value=0
vt  t_src  vss {vdd*value}
vtb tb_src vss {vdd*(1-value)}
rt  t_src  t  1k
rtb tb_src tb 1k
.ends trimbit

xb0 t0 tb0 0 trimbit value={bit(code,0)}
xb1 t1 tb1 0 trimbit value={bit(code,1)}
xb2 t2 tb2 0 trimbit value={bit(code,2)}
xb3 t3 tb3 0 trimbit value={bit(code,3)}
xb4 t4 tb4 0 trimbit value={bit(code,4)}
xb5 t5 tb5 0 trimbit value={bit(code,5)}

* ---------------------------------------------------------------- channel and load
xch bus hi lo lo hi hi lo lo hi
+ t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5
+ out ib0 vdda 0 channel
xlad out far ladder
* Comparator mux input on out, estimated
ccmp out 0 10f

.save v(bus) v(far)
.options reltol=1e-4

.control
set num_threads=1

* ---------------------------------------------------------------- offsets
* Each offset is kept in a variable because every tran opens a new plot.
foreach c 0 32 63
  alterparam code = $c
  reset
  tran 10n 4u
  meas tran far_end find v(far) at=3.9u
  meas tran bus_end find v(bus) at=3.9u
  let offset = 1000*(far_end - bus_end)
  echo "code $c: offset $&offset mV"
  set offset_$c = "$&offset"
end

* ---------------------------------------------------------------- range and step
let down = $offset_0 - $offset_32
let up = $offset_63 - $offset_32
let range = min(abs(down), abs(up))
let step = abs(up - down)/63
echo "trim_down_mv = $&down"
echo "trim_up_mv = $&up"
echo "trim_range_mv = $&range"
echo "trim_step_mv = $&step"
.endc
.end
