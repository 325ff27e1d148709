* channel_sampling.sp: sampling error of one channel driven from a bus source
* ============================================================================
* channel_sampling.sp          sampling error, far-end history, CY coupling
* ============================================================================

.include spice/ladder.spice
.include build/netlist/level_shifter.spice
.include build/netlist/bias.spice

* ---------------------------------------------------------------- sequence
* The operating point has both capacitors tracking the far end of the range
* and CY driving the amplifier.  CX samples the code in clock 1 of the line
* at tl3 and is handed to the amplifier at tl4.  With moved=1, CY then
* samples the other end of the range in clock 1 of that line, a full-scale
* move beside the held CX, and the bus steps full scale in clocks 2 to 4.
.param code=0 moved=0
.param far={code < 128 ? 1.3 : 0.5}
.param near={code < 128 ? 0.5 : 1.3}
.param level={0.5 + 3.125m*code}
.param period=200n late=5n edge=1n
.param tl3=0.4u tl4=1.4u
.param slew=20n

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
vddl  vddl 0 {vddl}
vrefl vrefl 0 0.5
ibias vdda ibias_in 10u
xbias ibias_in ib_ch spare0 spare1 spare2 spare3 spare4 vrefl nref 0 0 0 vdda 0 bias
rspare0 spare0 vdda 1k
rspare1 spare1 vdda 1k
rspare2 spare2 vdda 1k
rspare3 spare3 vdda 1k
rspare4 spare4 vdda 1k

* ---------------------------------------------------------------- bus
* The interpolating buffer is replaced by its output: a source that moves
* at the buffer's slew, its 500 Ohm output resistor and the bus wire.
.param t1={tl3+period+late} t2={tl4+period+late}
vbus bus_src 0 pwl(0 {far} {t1} {far} {t1+slew} {level}
+ {t2} {level} {t2+slew} {moved ? near : level}
+ {t2+period} {moved ? near : level} {t2+period+slew} {moved ? far : level}
+ {t2+2*period} {moved ? far : level} {t2+2*period+slew} {moved ? near : level}
+ {t2+3*period} {moved ? near : level} {t2+3*period+slew} {moved ? far : level})
rbus  bus_src bus 500
cbus  bus 0 100f

* ---------------------------------------------------------------- switch controls
* Sample pulses rise on clk_late and fall on clk.  The mux control that
* falls does so on clk, the one that rises on clk_late.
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
* Trim at mid code, 32.
xch bus sx sxb sy syb mx mxb my myb
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0
+ out ib_ch nref vdda 0 channel
xlad out far_end ladder
* Comparator mux input on out, estimated.
ccmp out 0 10f

.save v(xch.gate) v(out)
.options reltol=1e-4 vntol=1u abstol=1p

.control
foreach moved 0 1
  foreach c 0 64 128 192 255
    alterparam code = $c
    alterparam moved = $moved
    reset
    tran 5n 4.4u
    meas tran held$moved$c find v(xch.gate) at=4.35u
    let ideal = 0.5 + 3.125e-3*$c
    let gate_level = held$moved$c
    let err = 1000*abs(gate_level - ideal)
    echo "code $c, other capacitor moved $moved: gate $&gate_level V"
    echo "error_mv = $&err"
  end
end
.endc
.end
