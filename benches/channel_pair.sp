* channel_pair.sp: held capacitor against its stepping neighbour
* ============================================================================
* channel_pair.sp              neighbour coupling across the pitch boundary
* ============================================================================

.include spice/ladder.spice
.include build/netlist/level_shifter.spice
.include build/netlist/bias.spice

* ---------------------------------------------------------------- sequence
* Every sample switch tracks the bus at the low end of the range until
* topen. Then one capacitor of each channel drives its amplifier while the
* neighbour's other capacitor samples a full-scale step in its slot, as in
* a line in which every channel samples the same capacitor. With case=0
* channel A holds CY and B samples CX, the two that face each other across
* the boundary; with case=1 B holds CX and A samples CY. The held gate is
* read before the step and 1.5 us after it.
.param case=0
.param vlow=0.5 vhigh=1.296875
.param edge=1n late=5n period=200n
.param topen=0.5u tslot=2u tend=3.5u
* The buffer's 500 Ohm isolation resistor and an estimated 20 Ohm of
* closed-loop output resistance ahead of it
.param rbuf=520

* ---------------------------------------------------------------- supplies
vdda  vdda 0 {vdd}
vddl  vddl 0 {vddl}
vrefl vrefl 0 0.5
ibias vdda ibias_in 10u
xbias ibias_in spare0 ib_a ib_b spare3 spare4 spare5 vrefl nref_a nref_b 0 0 abp abn vdda 0 bias
rspare0 spare0 vdda 1k
rspare3 spare3 vdda 1k
rspare4 spare4 vdda 1k
rspare5 spare5 vdda 1k

* ---------------------------------------------------------------- bus
vbus  drive 0 pwl(0 {vlow} {tslot} {vlow} {tslot+edge} {vhigh}
+ {tslot+period+late} {vhigh} {tslot+period+late+edge} {vlow})
rbus  drive bus {rbuf}
* Bus wire and the two idle channels' sample switches, estimated
cbus  bus 0 50f

* ---------------------------------------------------------------- controls
* Each control comes from vddl through 500 Ohm and its own level shifter,
* and changes at t1 and again at t2 and t3.
.subckt switch_drive out outb vddl vdda vss t1=1 t2=2 t3=3 start=0
vin  drive vss pwl(0 {start*vddl} {t1} {start*vddl} {t1+1n} {(1-start)*vddl}
+ {t2} {(1-start)*vddl} {t2+1n} {start*vddl}
+ {t3} {start*vddl} {t3+1n} {(1-start)*vddl})
rin  drive in 500
xls  in out outb vddl vdda vss level_shifter
.ends switch_drive

.param never={tend + 1u}
.param close={tslot + late} open={tslot + period}
xdmx mx mxb vddl vdda 0 switch_drive start={case} t1={never} t2={never+1u} t3={never+2u}
xdmy my myb vddl vdda 0 switch_drive start={1-case} t1={never} t2={never+1u} t3={never+2u}
xdxa sx_a sxb_a vddl vdda 0 switch_drive start=1 t1={topen} t2={never} t3={never+1u}
xdya sy_a syb_a vddl vdda 0 switch_drive start=1 t1={topen} t2={case ? close : never} t3={case ? open : never+1u}
xdxb sx_b sxb_b vddl vdda 0 switch_drive start=1 t1={topen} t2={case ? never : close} t3={case ? never+1u : open}
xdyb sy_b syb_b vddl vdda 0 switch_drive start=1 t1={topen} t2={never} t3={never+1u}

* ---------------------------------------------------------------- dut
* Trims at mid code
xp bus mx mxb my myb abp abn vdda 0
+ sx_a sxb_a sy_a syb_a 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ vdda 0 out_a ib_a nref_a
+ sx_b sxb_b sy_b syb_b 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ vdda 0 out_b ib_b nref_b
+ channel_pair
xlada out_a far_a ladder
xladb out_b far_b ladder
* Comparator mux inputs on out, estimated
ccmpa out_a 0 10f
ccmpb out_b 0 10f

.save v(bus) v(xp.xa.gate) v(xp.xb.gate)
* Held values are compared to tens of microvolts, below the 90 uV that a
* reltol of 1e-4 allows at 0.9 V.
.options reltol=1e-5 vntol=1u abstol=1p

.control
foreach c 0 1
  alterparam case = $c
  reset
  tran 5n 3.5u
  meas tran before_a$c find v(xp.xa.gate) at=1.9u
  meas tran after_a$c  find v(xp.xa.gate) at=3.5u
  meas tran before_b$c find v(xp.xb.gate) at=1.9u
  meas tran after_b$c  find v(xp.xb.gate) at=3.5u
  let moved = 1000*((1 - $c)*(after_a$c - before_a$c) + $c*(after_b$c - before_b$c))
  let held = abs(moved)
  echo "case $c: held gate moved $&moved mV over the neighbour's step"
  echo "held_mv = $&held"
end
.endc
.end
