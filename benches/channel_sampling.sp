* channel_sampling.sp: sampling error of the drawn channel alone
* ============================================================================
* channel_sampling.sp          sampling error, far-end history, both sides
* ============================================================================

.include spice/ladder.spice
.include build/netlist/level_shifter.spice
.include build/netlist/bias.spice

* ---------------------------------------------------------------- sequence
* The operating point has both capacitors tracking the far end of the range
* and CY driving the amplifier. CX samples the code in the first slot after
* tl3 and drives the amplifier from tl4 (line A). In line B, from tl5, CX
* still drives while CY samples the other end of the range, a full swing
* from the value it held, and the bus steps full scale in the other three
* slots. The gate is read at the end of each line. With sidey=1 the two
* capacitors exchange roles, and cx_cy_mv compares them at each code.
.param code=0 sidey=0
.param far={code < 128 ? 255 : 0}
.param lsb=3.125m
.param vcode={0.5 + code*lsb}
.param vfar={0.5 + far*lsb}
.param vother={0.5 + (255-far)*lsb}
.param period=200n late=5n edge=1n
.param tl3=0.4u tl4=1.4u tl5=4.4u tend=7.4u
.param slot1={tl3+period+late}
.param slotb={tl5+period+late}
* The buffer's 500 Ohm isolation resistor and an estimated 20 Ohm of
* closed-loop output resistance ahead of it
.param rbuf=520

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
vddl  vddl 0 {vddl}
vrefl vrefl 0 0.5
ibias vdda ibias_in 10u
xbias ibias_in spare0 ib spare1 spare2 spare3 spare4 vrefl nref 0 0 0 abp abn vdda 0 bias
rspare0 spare0 vdda 1k
rspare1 spare1 vdda 1k
rspare2 spare2 vdda 1k
rspare3 spare3 vdda 1k
rspare4 spare4 vdda 1k

* ---------------------------------------------------------------- bus
vbus  drive 0 pwl(0 {vfar} {slot1} {vfar} {slot1+edge} {vcode}
+ {slotb} {vcode} {slotb+edge} {vother}
+ {slotb+period} {vother} {slotb+period+edge} {vfar}
+ {slotb+2*period} {vfar} {slotb+2*period+edge} {vother}
+ {slotb+3*period} {vother} {slotb+3*period+edge} {vcode})
rbus  drive bus {rbuf}
* Bus wire and the three idle channels' sample switches, estimated
cbus  bus 0 100f

* ---------------------------------------------------------------- controls
* Each control comes from vddl through 500 Ohm and its own level shifter.
* Sample pulses rise on clk_late and fall on clk, and the mux control that
* falls does so on clk.
.subckt switch_drive out outb vddl vdda vss
+ t1=1 t2=2 t3=3 t4=4 start=0
vin  drive vss pwl(0 {start*vddl} {t1} {start*vddl} {t1+1n} {(1-start)*vddl}
+ {t2} {(1-start)*vddl} {t2+1n} {start*vddl}
+ {t3} {start*vddl} {t3+1n} {(1-start)*vddl}
+ {t4} {(1-start)*vddl} {t4+1n} {start*vddl})
rin  drive in 500
xls  in out outb vddl vdda vss level_shifter
.ends switch_drive

xdsx sx sxb vddl vdda 0 switch_drive start=1 t1={tl3} t2={sidey ? slotb : slot1}
+ t3={sidey ? tl5+2*period : tl3+2*period} t4={tend+1u}
xdsy sy syb vddl vdda 0 switch_drive start=1 t1={tl3} t2={sidey ? slot1 : slotb}
+ t3={sidey ? tl3+2*period : tl5+2*period} t4={tend+1u}
xdmx mx mxb vddl vdda 0 switch_drive start={sidey} t1={sidey ? tl4 : tl4+late}
+ t2={tend+1u} t3={tend+2u} t4={tend+3u}
xdmy my myb vddl vdda 0 switch_drive start={1-sidey} t1={sidey ? tl4+late : tl4}
+ t2={tend+1u} t3={tend+2u} t4={tend+3u}

* ---------------------------------------------------------------- dut
* Trim at mid code
xch bus sx sxb sy syb mx mxb my myb
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0
+ out ib nref abp abn vdda 0 channel
xlad out far ladder
* Comparator mux input on out, estimated
ccmp out 0 10f

.save v(bus) v(xch.gate) v(out)
* Held values are compared to tens of microvolts, below the 90 uV that a
* reltol of 1e-4 allows at 0.9 V.
.options reltol=1e-5 vntol=1u abstol=1p

.control
foreach c 0 64 128 192 255
  foreach side 0 1
    alterparam sidey = $side
    alterparam code = $c
    reset
    tran 5n 7.4u
    meas tran gate_a$side$c find v(xch.gate) at=4.38u
    meas tran bus_a$side$c  find v(bus) at=4.38u
    meas tran gate_b$side$c find v(xch.gate) at=7.38u
    let gate_a = gate_a$side$c
    let gate_b = gate_b$side$c
    let bus_a = bus_a$side$c
    let err_a = 1000*abs(gate_a - bus_a)
    let err_b = 1000*abs(gate_b - bus_a)
    let moved = 1000*(gate_b - gate_a)
    echo "side $side code $c: line A gate $&gate_a V, bus $&bus_a V; line B gate $&gate_b V, moved $&moved mV"
    echo "error_mv = $&err_a"
    echo "error_mv = $&err_b"
    let held_a = 1000*(gate_a - bus_a)
    let held_b = 1000*(gate_b - bus_a)
    set held_a$side = "$&held_a"
    set held_b$side = "$&held_b"
  end

  * CX against CY at the same code and line
  let apart_a = abs($held_a0 - $held_a1)
  let apart_b = abs($held_b0 - $held_b1)
  echo "code $c: CX and CY apart by $&apart_a mV in line A, $&apart_b mV in line B"
  echo "cx_cy_mv = $&apart_a"
  echo "cx_cy_mv = $&apart_b"
end
.endc
.end
