=========================
selvedge-clock datasheet
=========================

1 Description
=============

selvedge-clock is a 4.8 GHz integer-N charge-pump PLL for the transmitter of a
9.6 Gb/s quarter-rate serial link in IHP SG13G2 at 1.2 V. A 147.5 to
153.75 MHz reference is multiplied by 32. A complementary cross-coupled LC VCO
with a 4-bit capacitor bank and MOS varactor slices drives a CML
divide-by-two, whose I and Q outputs are squared by four CML-to-CMOS buffers
into the serializer's clk_0, clk_90, clk_180 and clk_270 at 2.4 GHz. The 0
degree phase is tapped by one inverter into four TSPC divide-by-two stages,
which return div_out to a tri-state PFD and a current-steering charge pump.
A window detector flags reference cycles whose UP and DN pulses differ by
more than 0.5 ns, for the lock detector of the controller.

Every figure in this datasheet comes from the schematic at the typical corner
(tt, 1.2 V, 27 C) unless a row says otherwise. No block is drawn yet.

2 Top-level ports
=================

The top level (circuits/pll.sp) has the ports below. The controller is not
built yet, so the signals that it will drive or read are ports of this level.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V +-5 %
   * - ref_in
     - input
     - 147.5 to 153.75 MHz reference
   * - ibias
     - input
     - 50 uA from the chip's reference, sunk into the macro
   * - clk_0, clk_90, clk_180, clk_270
     - output
     - 2.4 GHz phases to the serializer
   * - clk_ref
     - output
     - buffered reference, the controller's clock
   * - div_out
     - output
     - divided VCO clock, 150 MHz in lock
   * - flag
     - output
     - window-detector flag, updated at each rising edge of clk_ref
   * - band0 to band3
     - input
     - VCO band code, band0 the LSB; a higher code gives a lower frequency
   * - en
     - input
     - bias, pump and VCO tail enable, active high
   * - hold
     - input
     - ties vctrl to vdd/2 while high

3 Blocks
========

The blocks are listed below with their main figures at tt, each from the
testbench named beside it.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Figures at tt
     - Testbench
   * - bias_gen
     - cascoded NMOS input, four 20/2 um PMOS outputs
     - 50.5 to 50.6 uA on each output
     - benches/bias_gen.sp
   * - charge_pump
     - current steering, cascoded mirrors, dummy node held by two OTAs
     - 248 to 254 uA, UP/DN mismatch within 2.5 % over 0.3 to 0.9 V
     - benches/charge_pump.sp
   * - loop_filter
     - R 16 kOhm rppd, C1 12.9 pF, C2 0.21 pF drawn, hold switch to vdd/2
     - 0.54 pF in total on vctrl with the varactor, pump and switch
     - benches/loop_filter.sp
   * - vco_bias
     - NMOS diode, 14.8 kOhm and 5.4 pF gate filter
     - time constant 102 ns
     - benches/vco.sp
   * - vco
     - 40 um NMOS and 120 um PMOS pairs, 2 nH coil of Q 11, three varactor
       slices, 4-bit bank
     - 4.512 to 5.100 GHz over 16 bands, 27 to 37 MHz apart, KVCO 210 MHz/V
       at 4.8 GHz, tail 2.25 mA, 2.77 mW
     - benches/vco.sp
   * - cml_div2
     - two AC-coupled CML latches, 800 Ohm loads
     - 498 mV swing, divides up to 9.5 GHz, 1.2 mW
     - benches/cml_div2.sp
   * - cml2cmos
     - CML pre-stage, AC coupling, self-biased inverter, two drivers
     - duty cycle 50.5 %, 41 ps and 32 ps edges
     - benches/phases.sp
   * - phase_tap
     - one inverter, loaded alike on all four phases
     - equal phase loads
     - benches/phases.sp
   * - tspc_div2
     - nine-transistor TSPC toggle stage and two inverters
     - first stage divides up to 6.2 GHz, chain 87 uW
     - benches/tspc_div2.sp
   * - ref_buffer
     - two inverters
     - 29 ps and 28 ps edges at the PFD
     - benches/ref_buffer.sp
   * - pfd
     - two kit flip-flops, C-element reset, blanked and aligned outputs
     - narrower pulse 195 to 211 ps, no dead zone
     - benches/pfd.sp
   * - window_detector
     - RC-delayed first edge against a gate-delayed last edge, flag register
     - threshold 0.515 ns (ref leading), 0.531 ns (div leading)
     - benches/window_detector.sp

4 Loop
======

The loop is designed from the measured VCO gain. The values below give a
crossover near 4 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - division ratio
     - 32
   * - pump current
     - 250 uA
   * - R, C1
     - 16 kOhm, 12.9 pF
   * - C2, total on vctrl
     - 0.54 pF
   * - KVCO at 4.8 GHz, band 7
     - 210 MHz/V
   * - control window
     - 0.3 V to vdd - 0.3 V

5 Lock and power
================

The whole PLL, every block on transistors, locks at tt in one ngspice run of
the lock bench (benches/lock.sp and benches/lock.py, run by `signoff run` and
by `make lock`). The bench presets band 7 and vctrl 0.65 V, holds the pump
off while the VCO and dividers start, and enables it one reference cycle
before the first counted edge, at which div leads the reference. The figures
of the sign-off run are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - phase error at the first counted reference edge
     - 0.731 ns
     - at least 0.6 ns
   * - window-detector flags in the last 16 of 40 cycles
     - 0
     - 0
   * - mean absolute phase error over the last 4 of 40 cycles
     - 42.8 ps
     - at most 100 ps
   * - supply power of the whole IP in lock, buffers and serializer drive
       included
     - 8.98 mW
     - at most 36 mW

The serializer loads (40 fF of gate and 30 fF of wire on each phase) run from
their own supply in the bench, so their own switching is not counted, while
the buffers' charging of them is. The lock bench took 972 s of its 30-minute
limit in the last clean-clone CI run, alone on the machine.

6 Verification status
=====================

Only the lock bench, the top-level operating point at tt (benches/op.sp, run
by tests/test_operating_point.py) and each block's own testbench at tt have
been run on the final circuits. The slow and fast corners, the mismatch run,
the noise budget, the models, the controller and the layout are not built or
not run yet, and signoff/pending lists each of them with its reason.
