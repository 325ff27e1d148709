rdac_settling: vh and vl settling onto code 128 after codes 0 and 255
* ============================================================================
* rdac_settling.sp             DAC settling onto mid code, buffer as load
* ============================================================================

.include build/netlist/level_shifter.spice
.include build/netlist/bias.spice
.include build/netlist/interp_buffer.spice

* ---------------------------------------------------------------- sequence
* Code 0 from the operating point, code 128 at ta, code 255 at tb and code
* 128 again at tc. Each step to 128 is read 150 ns after its control edge
* and again at the end of its hold, which stands for the settled value.
.param ta=50n tb=1.1u tc=1.6u
.param read=150n hold=1u
* Select lines of a code: msb one-hot (kind 0), lsb one-hot (1), interp
* thermometer (2)
.func selected(value,kind,index) {kind == 0 ? floor(value/32) == index : kind == 1 ? floor(value/4) - 8*floor(value/32) == index : value - 4*floor(value/4) >= index}

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
vddl  vddl 0 {vddl}
vrefh rh   0 1.3
vrefl rl   0 0.5
rrefh rh   vrefh 50
rrefl rl   vrefl 50
ibias vdda ibias_in 10u
xbias ibias_in ib_buf spare0 spare1 spare2 spare3 spare4 vrefl 0 0 0 0 abp abn vdda 0 bias
rspare0 spare0 vdda 1k
rspare1 spare1 vdda 1k
rspare2 spare2 vdda 1k
rspare3 spare3 vdda 1k
rspare4 spare4 vdda 1k

* ---------------------------------------------------------------- dac controls
* One level shifter per control, driven at vddl through 500 ohm, as the
* slice's kit buffers drive them.
.subckt dacbit out outb vddl vdda vss kind=0 index=0
.param v0={vddl*selected(0,kind,index)}
.param v1={vddl*selected(128,kind,index)}
.param v2={vddl*selected(255,kind,index)}
vin  drive vss pwl(0 {v0} {ta} {v0} {ta+1n} {v1} {tb} {v1} {tb+1n} {v2}
+ {tc} {v2} {tc+1n} {v1})
rin  drive in 500
xls  in out outb vddl vdda vss level_shifter
.ends dacbit

xm0 m0 mb0 vddl vdda 0 dacbit kind=0 index=0
xm1 m1 mb1 vddl vdda 0 dacbit kind=0 index=1
xm2 m2 mb2 vddl vdda 0 dacbit kind=0 index=2
xm3 m3 mb3 vddl vdda 0 dacbit kind=0 index=3
xm4 m4 mb4 vddl vdda 0 dacbit kind=0 index=4
xm5 m5 mb5 vddl vdda 0 dacbit kind=0 index=5
xm6 m6 mb6 vddl vdda 0 dacbit kind=0 index=6
xm7 m7 mb7 vddl vdda 0 dacbit kind=0 index=7
xl0 l0 lb0 vddl vdda 0 dacbit kind=1 index=0
xl1 l1 lb1 vddl vdda 0 dacbit kind=1 index=1
xl2 l2 lb2 vddl vdda 0 dacbit kind=1 index=2
xl3 l3 lb3 vddl vdda 0 dacbit kind=1 index=3
xl4 l4 lb4 vddl vdda 0 dacbit kind=1 index=4
xl5 l5 lb5 vddl vdda 0 dacbit kind=1 index=5
xl6 l6 lb6 vddl vdda 0 dacbit kind=1 index=6
xl7 l7 lb7 vddl vdda 0 dacbit kind=1 index=7
xi0 i0 ib0 vddl vdda 0 dacbit kind=2 index=1
xi1 i1 ib1 vddl vdda 0 dacbit kind=2 index=2
xi2 i2 ib2 vddl vdda 0 dacbit kind=2 index=3

* ---------------------------------------------------------------- dut
xrdac vrefh vrefl m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ l0 l1 l2 l3 l4 l5 l6 l7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vh vl vdda 0 rdac
xbuf vl vh i0 ib0 i1 ib1 i2 ib2 bus ib_buf vdda 0 interp_buffer
* Bus wire across the four channels and the comparator input, estimated
cbus bus 0 300f

.save v(vh) v(vl)
.options reltol=1e-5 vntol=1u abstol=1p

.control
set num_threads=1
tran 1n 2.65u

* ---------------------------------------------------------------- from code 0
meas tran vh_up_read  find v(vh) at=200n
meas tran vl_up_read  find v(vl) at=200n
meas tran vh_up_final find v(vh) at=1.05u
meas tran vl_up_final find v(vl) at=1.05u

* ---------------------------------------------------------------- from code 255
meas tran vh_down_read  find v(vh) at=1.75u
meas tran vl_down_read  find v(vl) at=1.75u
meas tran vh_down_final find v(vh) at=2.6u
meas tran vl_down_final find v(vl) at=2.6u

let errors = 1000*abs(vector(4))
let errors[0] = 1000*abs(vh_up_read - vh_up_final)
let errors[1] = 1000*abs(vl_up_read - vl_up_final)
let errors[2] = 1000*abs(vh_down_read - vh_down_final)
let errors[3] = 1000*abs(vl_down_read - vl_down_final)
let worst = vecmax(errors)
echo "vh and vl at code 128: $&vh_down_final V and $&vl_down_final V"
echo "errors in mV (vh from 0, vl from 0, vh from 255, vl from 255): $&errors"
echo "error_mv = $&worst"
rusage all
.endc
.end
