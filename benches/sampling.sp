* sampling.sp: sampling error of one channel behind the real rdac and buffer
* ============================================================================
* sampling.sp                  sampling error at five codes, far-end history
* ============================================================================

.include spice/rdac.spice
.include spice/channel.spice
.include spice/ladder.spice

* ---------------------------------------------------------------- sequence
* The operating point has both capacitors tracking the far end of the range
* and CY driving the amplifier, as two far-end lines would leave them, so the
* bus, the gate and CX all start a full swing away from the tested code.
* Both switches open on clk at tl3, CX samples the code in clock 1 of that
* line, and CX is handed to the amplifier at the next line, tl4.  With
* moved=1, CY then samples the other end of the range in clock 1 of that
* line, a full-scale move beside the held CX, and the bus steps full scale
* in clocks 2 to 4.
.param code=0 moved=0
* Far end of the range from the tested code, and the other end
.param far={code < 128 ? 255 : 0}
.param near={255 - far}
.param period=200n late=5n edge=1n
.param tl3=0.4u tl4=1.4u
.param t1={tl3+period+late} t2={tl4+period+late}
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
xbias ibias_in ib_buf ib_ch spare0 spare1 spare2 spare3 vrefl nref 0 0 0 abp abn vdda 0 bias
rspare0 spare0 vdda 1k
rspare1 spare1 vdda 1k
rspare2 spare2 vdda 1k
rspare3 spare3 vdda 1k

* ---------------------------------------------------------------- dac controls
* One level shifter per control, driven at vddl through 500 ohm.
.subckt dacbit out outb vddl vdda vss kind=0 index=0
.param v0={vddl*selected(far,kind,index)}
.param v1={vddl*selected(code,kind,index)}
.param v2={vddl*selected(moved ? near : code,kind,index)}
.param v3={vddl*selected(moved ? far : code,kind,index)}
vin  drive vss pwl(0 {v0} {t1} {v0} {t1+1n} {v1} {t2} {v1} {t2+1n} {v2}
+ {t2+period} {v2} {t2+period+1n} {v3} {t2+2*period} {v3} {t2+2*period+1n} {v2}
+ {t2+3*period} {v2} {t2+3*period+1n} {v3})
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

* ---------------------------------------------------------------- channel controls
* Sample pulses rise on clk_late and fall on clk; the mux control that falls
* does so on clk, the one that rises on clk_late.
vsx  dsx 0 pwl(0 {vddl} {tl3} {vddl} {tl3+edge} 0
+ {tl3+period+late} 0 {tl3+period+late+edge} {vddl} {tl3+2*period} {vddl} {tl3+2*period+edge} 0)
vsy  dsy 0 pwl(0 {vddl} {tl3} {vddl} {tl3+edge} 0
+ {tl4+period+late} 0 {tl4+period+late+edge} {moved*vddl} {tl4+2*period} {moved*vddl} {tl4+2*period+edge} 0)
vmx  dmx 0 pwl(0 0 {tl4+late} 0 {tl4+late+edge} {vddl})
vmy  dmy 0 pwl(0 {vddl} {tl4} {vddl} {tl4+edge} 0)
rsx  dsx csx 500
rsy  dsy csy 500
rmx  dmx cmx 500
rmy  dmy cmy 500
xlsx csx sx sxb vddl vdda 0 level_shifter
xlsy csy sy syb vddl vdda 0 level_shifter
xlmx cmx mx mxb vddl vdda 0 level_shifter
xlmy cmy my myb vddl vdda 0 level_shifter

* ---------------------------------------------------------------- dut
xrdac vrefh vrefl m0 m1 m2 m3 m4 m5 m6 m7 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7
+ l0 l1 l2 l3 l4 l5 l6 l7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vh vl vdda 0 rdac
xbuf vl vh i0 ib0 i1 ib1 i2 ib2 bus ib_buf vdda 0 interp_buffer
* Bus wire and the three idle channels' sample switches, estimated.
cbus bus 0 100f
xch bus sx sxb sy syb mx mxb my myb
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0
+ out ib_ch nref abp abn vdda 0 channel
xlad out far ladder
* Comparator mux input on out, estimated.
ccmp out 0 10f

.save v(bus) v(xch.gate) v(out)
.options reltol=1e-4 vntol=1u abstol=1p

.control
* The bus is read settled at the end of the line in which CX samples, and
* as the sample switch opens at tl3 + 2 periods.  Code 128 after code 0
* selects the string's mid-scale taps, which have the highest source
* resistance, as in the first slot of a slice line.
foreach moved 0 1
  foreach c 0 64 128 192 255
    alterparam code = $c
    alterparam moved = $moved
    reset
    tran 5n 4.4u
    meas tran held$moved$c find v(xch.gate) at=4.35u
    meas tran settled$moved$c find v(bus) at=1.39u
    meas tran opening$moved$c find v(bus) at=0.8u
    let gate_level = held$moved$c
    let bus_level = settled$moved$c
    let err = 1000*abs(gate_level - bus_level)
    echo "code $c, other capacitor moved $moved: gate $&gate_level V, settled bus $&bus_level V"
    echo "error_mv = $&err"
    if $moved eq 0
      let bus_err = 1000*abs(opening$moved$c - bus_level)
      echo "bus_error_mv = $&bus_err"
    end
  end
end
.endc
.end
