.. ============================================================================
.. model.rst                    real-number model of the slice
.. ============================================================================

=============================
lladrv real-number model
=============================

1. Design
=========

The model in model/ is a timed real-number SystemVerilog model of the analog
part of the slice. It is driven by the control word of rtl/slice_ctrl.sv, so
the calibration runs in it as on the transistors. Each block of the slice is
one module, named after the circuit block. The model runs in Icarus Verilog
(``iverilog -g2012``), with the sources in the order of model/sources.f.

2. Interface
============

The top module is ``slice_model``. Its ports are given in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Use
   * - ctl
     - in
     - logic [59:0]
     - control word of slice_ctrl
   * - cmp
     - out
     - logic
     - comparator decision
   * - bus_v
     - out
     - real
     - interpolating buffer output (V)
   * - out0_v to out3_v
     - out
     - real
     - far ends of the four column ladders (V)

The parameters are read from a text file given by the plusarg
``+model_params=PATH``, one ``name value`` pair a line in SI units, with ``#``
comments. A missing file, a missing name, a name given twice or a line that
cannot be read stops the simulation with ``$fatal``.
model/params/tt_3v3_27c.txt holds the parameters at tt_3v3_27c.

A testbench can reach the following variables by hierarchical name.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Use
   * - slice_model.channel_offset_v[0:3]
     - V
     - added to the amplifier offset of each channel, 0 unless a testbench
       sets it before reset release
   * - slice_model.xch[k].xamp.trim_step_v
     - V
     - output change of channel k for one trim code, positive when a higher
       code raises the output
   * - slice_model.xcmp.offset_v
     - V
     - comparator offset after auto-zero: cmp is high when the selected
       output exceeds the bus by more than this
