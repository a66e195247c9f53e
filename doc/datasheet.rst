=========================
selvedge-clock datasheet
=========================

1 Description
=============

selvedge-clock is a 4.8 GHz integer-N charge-pump PLL for the transmitter of a
9.6 Gb/s quarter-rate serial link in IHP SG13G2 at 1.2 V. A 147.5 to
153.75 MHz reference is multiplied by 32. A complementary cross-coupled LC VCO
with a 4-bit capacitor bank and two MOS varactor slices drives a CML
divide-by-two, whose I and Q output pairs are turned by two differential
phase paths into the serializer's clk_0, clk_90, clk_180 and clk_270 at
2.4 GHz. The 0
degree phase is tapped by one inverter into four TSPC divide-by-two stages,
which return div_out to a tri-state PFD and a current-steering charge pump.
A window detector flags reference cycles whose UP and DN pulses differ by
more than about 0.5 ns. A SystemVerilog controller, clocked by the buffered
reference, runs start-up, the band search and the lock detector.

The macro's top level places the analog core beside the controller, which
the kit's stock OpenROAD flow places and routes. The coil is the
specification's pi model of a 2 nH inductor of Q 11 with estimated values.
The phase generator (divider, phase paths and taps) is drawn, and every
transistor bench of the sign-off runs simulates its extracted netlist. The
other blocks are simulated from their schematics.

Every figure below names the run that made it. Sections 3, 7, 10 and 11
and the README's results table come from the sign-off runs (``make
signoff``: signoff/phase_gen.toml, then signoff/pll.toml) of the CI run on
a clean clone of commit 4425286 on eight cores. Section 5 names its own
runs of the phases bench, sections 4, 9 and 12 the runs made for the
widened bank, and section 8 the logic and flow runs of the controller.
Unless a table says otherwise, the other sections' figures come from the
CI run on a clean clone of commit fbdd3e6 on two cores (``taskset -c 0,1
bash .ci/run`` with an empty HOME, section 13), with the single-ended
buffers, and were not redone. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, wcs
passives) and ff (1.26 V, -40 C, bcs passives).

2 Ports
=======

The macro's top level is rtl/selvedge_clock.sv. It places the analog core
(circuits/pll.sp, a black box in rtl/pll.sv) beside the controller, so the
chip sees the ports below. Logic ports are 1.2 V CMOS.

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
     - 2.4 GHz phases to the serializer, valid once locked is high
   * - rst_n
     - input
     - controller reset, active low, asserted at once and released on clk_ref
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - input
     - register port, synchronous to clk_ref (section 8.2)
   * - reg_rdata[7:0]
     - output
     - register read data
   * - locked, lock_lost, cal_fail
     - output
     - status, also in the STATUS register

The phases and div_out are not static while rst_n is low or whenever the
VCO does not run. Each phase path's first stage is biased through 20 kOhm
from the clock it makes, so the two chains then ring on their own, the
phases and div_out toggle at a frequency of their own, and the macro still
draws supply current. A serializer that must be parked gates its own
clocks, and takes the phases as valid only once locked is high.

The analog core's own level has the ports below besides the supplies,
ref_in, ibias and the four phases. They connect the core to the controller
inside the macro, and the transistor benches drive them directly.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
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
     - bias and VCO tail enable, active high
   * - pump_en
     - input
     - charge pump enable, active high
   * - hold
     - input
     - ties vctrl to vdd/2 while high

3 Electrical characteristics
============================

The table gives every row of the specification and the main figures beside
them at the three corners. The source column says what each figure was
computed on: the schematic in ngspice with the drawn phase generator's
extracted netlist (C only), the Verilog-A VCO and dividers around the
transistor PFD, pump and filter, the fitted model (the linear loop model and
the real-number SystemVerilog models fitted at the corner), the noise
estimate (section 7), the logic in Icarus, or the flow's routed layout. The
run column names the bench of the sign-off run that printed it. Every
figure comes from the sign-off runs of the CI run on a clean clone of
commit 4425286 on eight cores (``bash .ci/run`` with an empty HOME), the
same run as the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source, run
   * - VCO range, lowest and highest frequency in the control window
     - 4.72 GHz or lower, 4.92 GHz or higher
     - 4.460, 5.210 GHz
     - 4.455, 5.281 GHz
     - 4.446, 5.095 GHz
     - schematic, blocks
   * - least overlap of adjacent bands
     - at least 25 %
     - 64.2 %
     - 58.7 %
     - 68.8 %
     - schematic, blocks
   * - KVCO at the settled points of the channels
     - 160 to 250 MHz/V (plan)
     - 199 to 231 MHz/V
     - 208 to 249 MHz/V
     - 190 to 213 MHz/V
     - schematic, blocks
   * - least headroom of a divider stage at the VCO's highest frequency
     - at least 10 %
     - 70.3 %
     - 23.4 %
     - 112.5 %
     - schematic, blocks
   * - loop bandwidth over the channels
     - 2.5 to 6 MHz
     - 3.83 to 4.41 MHz
     - 4.25 to 5.03 MHz
     - 3.38 to 3.77 MHz
     - model, blocks
   * - least phase margin over the channels
     - at least 55 deg
     - 59.9 deg
     - 56.7 deg
     - 60.3 deg
     - model, blocks
   * - lock time from reset, worst reference frequency
     - at most 15 us
     - 11.32 us
     - 10.94 us
     - 11.34 us
     - model, blocks
   * - least vctrl margin to the control window after the search
     - at least 0 V
     - 0.178 V
     - 0.145 V
     - 0.206 V
     - model, blocks
   * - reference spur
     - at most -42 dBc at ss
     -
     - -81.8 dBc
     -
     - model from schematic ripple, blocks
   * - random jitter of the I clock, 10 kHz to 75 MHz
     - at most 1.5 ps rms at tt
     - 0.734 ps
     -
     -
     - estimate, noise
   * - quadrature error, worst of the mismatch samples (30 at tt, 10 at ss and ff)
     - at most 3 deg
     - 4.18 deg, 3 above 3 (missed)
     - 4.19 deg, 3 above 3 (missed)
     - 2.86 deg, 0 above 3
     - extracted, phases
   * - quadrature error, matched (the layout's own)
     - at most 0.5 deg
     - 0.476 deg
     - 0.454 deg
     - 0.326 deg
     - extracted, phases
   * - duty cycle of every phase, matched
     - 47 to 53 %
     - 50.09 to 50.12 %
     - 49.88 to 49.95 %
     - 49.91 to 50.01 %
     - extracted, phases
   * - duty cycle of every phase, mismatch samples
     - 47 to 53 %
     - 49.64 to 50.52 %
     - 49.49 to 50.21 %
     - 49.69 to 50.22 %
     - extracted, phases
   * - supply power of the whole IP in lock, buffers included
     - at most 36 mW at tt
     - 11.11 mW
     - 9.12 mW
     - 12.93 mW
     - schematic, lock
   * - lock on transistors: error at the first counted edge, flags in the last 16 of 40 cycles, mean error of the last 4
     - at least 0.6 ns, 0, at most 100 ps
     - 0.778 ns, 0, 54.1 ps
     - 0.802 ns, 0, 6.8 ps
     - 0.755 ns, 0, 69.1 ps
     - schematic, lock
   * - settling run: first error, flags in the last 64 cycles, mean error of the last 16
     - at least 0.6 ns, 0, at most 100 ps
     - 0.734 ns, 0, 7.04 ps
     - 0.701 ns, 0, 7.05 ps
     - 0.773 ns, 0, 8.67 ps
     - Verilog-A, loop
   * - ten cycles started in lock: wrong counts, corrections of the wrong sign
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - schematic, loop
   * - model against transistors on a 0.6 ns step
     - at most 20 % of step
     - 10.73 %
     - 8.66 %
     - 17.41 %
     - model and schematic, loop
   * - logic bench failures of 191 cases, outputs unknown after reset
     - 0, 0
     - 0, 0
     -
     -
     - logic, logic
   * - controller: route violations, worst setup and hold slack (slow and fast Liberty)
     - 0, at least 0 ns, at least 0 ns
     - 0, 0.607 ns, 0.0635 ns
     -
     -
     - routed layout, flow

The quadrature rows under mismatch are missed at tt and ss and stay on the
open list (section 5). Against the earlier recorded runs the figures moved
for these reasons:

- The VCO rows, the bandwidth, phase margin, search margin and reference
  spur: the bank was widened and lowered so that the search reaches
  147.5 MHz at the ss crossings with bcs passives at 1.26 V (section 12 and
  note vco-mid-rail-coverage).
- The lock time: the verifying window adds a 256-cycle count after the
  search (section 8.1). It was 8.94 to 9.29 us before that window.
- Quadrature, duty cycle and power: the differential phase paths with each
  first stage biased from its own output (section 5). The whole IP draws
  11.11 mW at tt in lock.
- The jitter: the reference-side and divider edges are counted in the
  estimate (section 7).
- The logic and flow rows: the reference watchdog, the verifying and void
  windows and the activity monitor's falling-edge toggle (section 8).

4 Blocks
========

Each block has its own testbench, and the blocks bench (benches/blocks.py)
measures at every corner what the models need. The table gives each block's
main figures from the blocks bench of the sign-off run unless a row names
another run. The VCO, vctrl and divider rows come from the blocks bench run
alone on commit 12ada68 (``signoff sim signoff/pll.toml blocks --corner
C`` at tt, ss and ff), after the bank was widened (note
vco-mid-rail-coverage), and the tail current from ``make vco-sweep`` on the
same commit.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - tt
     - ss
     - ff
   * - bias_gen
     - cascoded NMOS input, four 20/2 um PMOS outputs
     - 50.5 to 50.6 uA an output
     - 49.7 to 50.2 uA
     - 51.0 to 51.4 uA
   * - charge_pump (current, 0.3 V to vdd - 0.3 V)
     - current steering, cascoded mirrors, dummy node held by two OTAs
     - 248 to 254 uA, mismatch 2.4 %
     - 241 to 250 uA, 3.1 %
     - 254 to 258 uA, 1.3 %
   * - charge_pump compliance (both sides within 5 % of mid-rail)
     -
     - 0.25 to 0.95 V
     - 0.30 to 0.85 V
     - 0.20 to 1.00 V
   * - loop_filter
     - R of rppd, C1 and C2 of cap_cmim, hold switch to vdd/2
     - 16.0 kOhm, 12.9 pF
     - 17.9 kOhm, 14.2 pF
     - 14.3 kOhm, 11.6 pF
   * - capacitance on vctrl at the operating level (running VCO, pump, filter)
     -
     - 0.586 pF
     - 0.602 pF
     - 0.534 pF
   * - vco
     - 40 um NMOS and 120 um PMOS pairs, two varactor slices, 4-bit bank of 23 to 172 fF a side, 134 fF fixed, 2 pF on the tail
     - 4.460 to 5.210 GHz
     - 4.455 to 5.281 GHz
     - 4.446 to 5.095 GHz
   * - vco band spacing, largest
     -
     - 48.4 MHz
     - 55.3 MHz
     - 40.6 MHz
   * - vco KVCO at the settled points of the channels
     -
     - 199 to 231 MHz/V
     - 208 to 249 MHz/V
     - 190 to 213 MHz/V
   * - vco tail current and power (``make vco-sweep``)
     - 46:1 mirror from vco_bias, 3.7 kOhm and 21.6 pF gate filter
     - 2.09 to 2.33 mA, 2.79 mW
     - 1.67 to 1.99 mA, 2.26 mW
     - 2.48 to 2.60 mA, 3.27 mW
   * - cml_div2, highest input (extracted, with the phase paths)
     - two AC-coupled CML latches, 800 Ohm loads
     - 8.92 GHz
     - 6.55 GHz
     - 10.9 GHz
   * - tspc_div2, highest input of the first stage
     - nine-transistor TSPC toggle stage and two inverters
     - 6.06 GHz
     - 4.40 GHz
     - 6.41 GHz
   * - dividers, VCO edge to div_out
     -
     - 706 ps
     - 1004 ps
     - 522 ps
   * - ref_buffer, delay
     - two inverters
     - 110 ps
     - 137 ps
     - 90 ps
   * - pfd, narrower pulse at zero skew
     - two kit flip-flops, C-element reset, blanked make-before-break outputs
     - 207 ps
     - 185 ps
     - 195 ps
   * - window_detector, threshold (ref leading, div leading)
     - RC-delayed first edge against a latched, gate-delayed last edge
     - 0.484, 0.525 ns
     - 0.498, 0.556 ns
     - 0.479, 0.504 ns
   * - phase_path, duty cycle (phases bench, extracted, matched)
     - CML buffer, AC coupling, self-biased inverter, inverter, driver, cross-coupled pairs
     - 50.1 to 50.5 %
     - 48.3 to 50.8 %
     - 49.7 to 49.9 %

The bias_gen figures come from benches/op.sp on the schematic, as recorded
in tests/test_operating_point.py. The varactor sees at most 1.22 V from gate to channel inside
the control window at the corners and crossings, and a closed bank switch up
to 1.32 V (``make vco-sweep``, ``make vco-crossings``). With vctrl at 0 V or
at the rail, outside the window, the blocks bench measures up to 1.50 V
across a varactor (1.46, 1.40 and 1.50 V at tt, ss and ff). The VCO
testbench loads the VCO with the drawn divider alone (section 13), and the
divider's highest input is judged with the VCO's swing and common level at
the rail from it. A step of vctrl reaches 97 to 98 % of its settled
frequency change within 10 ns (note loop-model-agreement-ff). The phase_path
duty cycle comes from the sign-off run of signoff/phase_gen.toml (section 5).

5 Phase generator
=================

The phase generator (circuits/phase_gen.sp) is the drawn block. It contains
the CML divide-by-two, two differential phase paths (circuits/phase_path.sp),
the inverter that taps clk_0 for the TSPC chain and three dummy taps. Each
dummy drives a copy of the first TSPC stage's clock gates, so the four
phases see one load. The I path turns the divider's I pair into clk_0 and
clk_180, the Q path its Q pair into clk_90 and clk_270.

Each path is a CML buffer (6 um pair at 0.13 um, 1 mA tail mirrored 40:1
from a 25 uA diode on i_buf, 800 Ohm loads) whose two outputs are coupled
through 150 fF into two inverter chains, one for each polarity. The first
inverter of each chain is drawn at 0.2 um, and its input is biased through
20 kOhm from the clock that its chain makes (op for the chain of clk_0),
three inversions on, not from its own output. The mean of op therefore
settles to the first stage's threshold, and a threshold or drive offset
anywhere in the chain moves op's duty cycle by a quarter to a sixth of what
it moved with the first stage biased alone. The first stage's PMOS (14.1 um)
sets that threshold, and with it the common duty of each pair of outputs,
and it is centred on the extracted cell at tt, ss and ff. The second stage
and the driver, sized for the serializer input (40 fF of gate and 30 fF of
wire), are 0.13 um long with PMOS fingers of 2 to 2.5 um, because the kit
draws a length for each finger and the PMOS length term leads the delay
spread at 0.13 um. Quarter-width cross-coupled inverter pairs join the two
chains after the second stage and at the outputs, so that each
complementary pair crosses together. The first stage carries no pair,
because at ss its partial swing could not overturn one. The bias resistor
must stay at 20 kOhm or more: at 10 kOhm the three stages and the resistor
rang on their own at ss and the clocks stopped. The note on differential
phase paths and quadrature gives the variants of the paths that were run,
and the note on duty loops on the phase paths the active duty loops that
were tried and not kept.

The layout is written by layout/phase_gen.py, layout/phase_path.py,
layout/cml_div2.py and layout/phase_tap.py with klayout.db from the kit's
PCells (``make layout``). The divider lies in the middle, with its master
latch on the I side and the slave latch mirrored on the Q side. The I path
lies left of the divider and the Q path right of it as its mirror image.
Within a path the clk_180 chain is the clk_0 chain mirrored about the path's
centre line, and the cross links of each stage change metal where they pass
it, so both nets of a pair have the same length. Each self-bias resistor lies
under its coupling capacitor. Its far end is fed from the driver output by a
Metal2 run below the NMOS row, which passes no gate. A vss line under the run
screens it from the cross links, because those are not mirror images and
would otherwise load op and on unequally. The configuration
signoff/phase_gen.toml judges the drawn cell alone with DRC, LVS and the
matched quadrature error at every corner. The planted fault that leaves the
dummies' gate loads unconnected is caught by LVS (45 nets in the layout
against 42 in the schematic).

.. image:: ../plots/phase_gen_layout.png

The following table gives the cell's layout figures from the sign-off run of
signoff/phase_gen.toml on the drawn layout, with XP1A and XP1B at 14.1 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 159.2 um by 31.8 um
   * - area (phase_gen.area_um2)
     - 5070 um2
   * - wiring capacitance (phase_gen.wiring_fF)
     - 344.7 fF
   * - DRC (kit deck), LVS (Magic and netgen)
     - no errors, match

The phases bench (benches/phases.py) runs the phase generator behind the
transistor VCO at both ends of its range, band 15 at vctrl 0.3 V and band 0
at vdd - 0.3 V, with bias_gen, the serializer loads and the first TSPC
stage. After 16 ns of settling it reads four clk_0 cycles. The common mode of
each path's biased inputs settles with about 3 ns, and at ss the mean
complement miss moves by less than 0.02 degree after 16 ns (with 10 ns, as
before, it read 0.2 degree short at ss with either design of the paths). Duty cycle and
edges are taken at the serializer input's switching threshold, found in the
same run from a copy of its inverter with input and output tied. In every
cycle the bench takes the four steps between adjacent rising edges, the four
steps between the falling edges and the four windows in which two adjacent
phases are both high (from the rise of clk_90 to the fall of clk_0, and so
on round), each in degrees of that cycle's period. These windows are the
serializer's unit intervals. The quadrature error (quadrature_error_deg) is
the worst deviation from 90 degrees of any of the twelve, so a phase with
its duty cycle off fails even when every rising step is exact. The rising,
falling and window figures are also printed alone (quadrature_rise_deg,
quadrature_fall_deg and quadrature_window_deg). The complement miss is each
output's rise less its complement's fall (clk_0 against clk_180), positive
when the rise is late, and is printed as its worst magnitude
(complement_miss_deg) and its mean (complement_miss_mean_deg). The four
windows sum to 360 degrees less the four misses. The sign-off run's mismatch
samples are numbered 1 to 30 at tt and 1 to 10 at ss and ff. The paths were
designed on a third draw (seeds 50001 to 50012, top end, schematic with
each finger drawn as an instance of its own, run outside signoff), and the
frozen cell was run on a second draw of 30 samples at each corner
(``signoff sim signoff/pll.toml phases --corner C --samples 30 --seed 3``,
samples 30001 to 30030), which the design was not tuned on.

The following table gives the quadrature error (worst of the rising steps,
falling steps and windows) and the duty cycle, each the worse of the two
ends of the range, on the extracted cell. The matched figures come from the
sign-off run of signoff/phase_gen.toml, the others from ``signoff sim
signoff/pll.toml phases --corner C`` on commit 8681882 (the sign-off draw)
and from the second draw.

.. list-table::
   :header-rows: 1

   * - Run
     - Quadrature error (deg)
     - Samples above 3 deg
     - Duty cycle (%)
   * - tt, matched (bottom, top)
     - 0.488, 0.443
     -
     - 50.09 to 50.13
   * - ss, matched
     - 0.204, 0.494
     -
     - 49.88 to 49.96
   * - ff, matched
     - 0.299, 0.093
     -
     - 49.92 to 50.01
   * - tt, 30 samples, sign-off draw
     - 1.22 to 4.17
     - 3
     - 49.64 to 50.52
   * - ss, 10 samples, sign-off draw
     - 1.14 to 4.23
     - 3
     - 49.48 to 50.22
   * - ff, 10 samples, sign-off draw
     - 0.53 to 2.87
     - 0
     - 49.70 to 50.23
   * - tt, 30 samples, second draw
     - 0.82 to 4.84
     - 2
     - 49.72 to 50.52
   * - ss, 30 samples, second draw
     - 1.34 to 5.03
     - 13
     - 49.45 to 50.40
   * - ff, 30 samples, second draw
     - 0.60 to 3.23
     - 1
     - 49.63 to 50.34
   * - limit
     - 3 (0.5 matched)
     -
     - 47 to 53

With the first stage biased alone, the paths read 4.43 degrees worst of 30
at tt on rising steps only (CI run on commit 59e3bed) and, run on this
figure's rising steps alone at ss, 7.97 degrees worst of 30 with the duty
cycle at 47.0 to 51.8 % (``signoff sim`` on commit 2be624f with the
mismatch rows at ss and ff copied in). The duty cycle
now stays within 49.4 to 50.5 % at every corner, so the duty rows hold with
wide margin. The quadrature rows are met at ff on the sign-off draw and
missed at tt and ss. What is left is skew, the common delay of each path,
which no bias of the first stage moves. On the design draw at ss the
chains give 1.05 degrees rms of I-to-Q skew, the divider 0.51 and the CML
buffer 0.32. The matched cell's worst window, 0.49 degree at ss, adds to
every sample.

The delay-sigma table below comes from ``make delay-sigma CORNER=tt`` and
``CORNER=ss`` on the extracted cell, at the top end of the range, 30
samples a group with every other device matched, threshold (with mobility)
apart from length (with width). It was run on the paths with the first
stage biased alone (commit a96d2de). The sigma is the rms over the four
phases and the samples of each phase's edge offset from the mean of the
four.

.. list-table::
   :header-rows: 1

   * - Devices mismatched
     - Kind
     - tt rise (deg)
     - tt fall (deg)
     - ss rise (deg)
     - ss fall (deg)
   * - every device of the phase generator
     - both
     - 0.94
     - 1.11
     - 2.07
     - 2.43
   * - divider
     - both
     - 0.49
     - 0.49
     - 0.49
     - 0.37
   * - CML buffer
     - both
     - 0.26
     - 0.17
     - 0.28
     - 0.33
   * - first stage NMOS
     - threshold, length
     - 0.15, 0.06
     - 0.42, 0.05
     - 0.40, 0.11
     - 0.99, 0.08
   * - first stage PMOS
     - threshold, length
     - 0.22, 0.21
     - 0.10, 0.11
     - 0.39, 0.26
     - 0.19, 0.12
   * - second stage NMOS
     - threshold, length
     - 0.47, 0.07
     - 0.19, 0.07
     - 1.13, 0.10
     - 0.62, 0.12
   * - second stage PMOS
     - threshold, length
     - 0.10, 0.19
     - 0.24, 0.68
     - 0.30, 0.40
     - 0.59, 1.04
   * - driver NMOS
     - threshold, length
     - 0.06, 0.07
     - 0.29, 0.06
     - 0.12, 0.09
     - 0.51, 0.08
   * - driver PMOS
     - threshold, length
     - 0.12, 0.37
     - 0.04, 0.11
     - 0.19, 0.45
     - 0.07, 0.10
   * - cross-coupled pairs NMOS
     - threshold, length
     - 0.14, 0.06
     - 0.14, 0.05
     - 0.41, 0.08
     - 0.45, 0.08
   * - cross-coupled pairs PMOS
     - threshold, length
     - 0.06, 0.06
     - 0.06, 0.06
     - 0.13, 0.13
     - 0.14, 0.13
   * - coupling, self-bias, taps and dummies
     - both
     - 0.05
     - 0.04
     - 0.07
     - 0.06
   * - budget (divider 0.34, paths 0.37)
     -
     - 0.50
     - 0.50
     - 0.50
     - 0.50

The divider is the largest single group at tt. In the paths the rising
edge is led by the second stage's NMOS threshold and the driver's PMOS
length, the falling edge by the second stage's PMOS length and the first
stage's NMOS threshold, and nearly all the length term is PMOS. At ss the
threshold terms lead. Most of these terms were duty error, which the bias
from the output now removes, and the rest is the skew above. At ss the
groups' rss is 25 % below the run with every device mismatched, so the
stages do not add linearly there.

The phase generator draws 7.63 mW at tt at the top of the range, from the
phases bench's own supply, 6.20 mW at ss and 8.83 mW at ff. The whole IP
draws 11.10 mW at tt in the lock bench (``signoff sim signoff/pll.toml lock
--corner tt`` on commit 8681882; section 11).

6 Loop
======

The loop is designed for a crossover near 4 MHz with the values below, from
the blocks bench at tt. The bandwidth and phase margin at each corner are
those of the linear model at the settled point of each of 126 channels.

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
   * - total capacitance on vctrl (drawn C2, varactors, pump, switch)
     - 0.57 pF, against a budget of 0.54 pF
   * - control window
     - 0.3 V to vdd - 0.3 V
   * - bandwidth, phase margin at tt
     - 3.91 to 4.42 MHz, 59.8 deg or more

At ss the bandwidth is 4.22 to 5.01 MHz with at least 56.8 deg of margin,
and at ff 3.43 to 3.79 MHz with 60.3 deg. The reference spur is judged at ss
only, where it is -84.6 dBc. The blocks bench estimates it from the vctrl
ripple at the reference frequency, interpolated to the skew at which the
pump leaves no charge a cycle between two runs of the pump and filter with
the reference and div skewed, and from the narrow-band FM sideband
20 log10(KVCO A / (2 fref)). At tt the same estimate gives -79.7 dBc and at
ff -75.4 dBc, from 141 uV (tt), 80 uV (ss) and 252 uV (ff) of ripple at the
interpolated skew. The earlier run on the schematic phase generator gave
252 uV at tt against 7 to 9 uV at ss and ff. The estimate is sensitive to
the phase of the ripple between its two runs, and that spread has not been
explained.

7 Phase noise and jitter
========================

ngspice devices are silent in transient, and ngspice has no periodic noise
analysis, so the random jitter is an estimate from simulated sensitivities
and device noise, made by the noise bench (benches/noise.py) at tt. The
budget (selvedge/noise.py) follows the impulse-sensitivity-function method
of LC Oscillators and Phase Noise, Section 11.7 (RFIC Design with
Open-Source Tools, Chapter 11). The VCO is run at the operating band and
vctrl of the fitted tt parameters (band 8, 0.653 V, 4.79 GHz) with the drawn
divider as its load, as in the VCO testbench (section 13). Every testbench
of the VCO and its bias feeds vco_bias and the CML divider from the bias
generator, as the macro does, so the generator's mirror noise reaches the
tail.

The ISF of outp and outn comes from 20 kicks of 5 fC in one transient a
node, 3.34 ns apart (the amplitude settles with 0.25 ns), at 1 ps steps.
The tail node's sensitivity comes from a steady injection. Each core
device's drain noise comes from .noise at 32 frozen operating points over
one cycle, split into white and flicker parts, and each is weighted by the
ISF of the nodes it connects. The tank's loss is entered as its own noise
source. The noise of the bias generator and the bias filter at the tail
gate is read by .noise of vco_bias fed from the generator, with the
filter's pole (1.14 MHz), and turned into frequency noise by the measured
tail-gate gain. The pump's output noise is simulated with both sides on and
weighted by the 4.0 % of the reference period in which it conducts in lock
(the PFD's reset width and a 60 ps turn-on). The filter resistor adds 4kTR,
and the reference is taken as -150 dBc/Hz flat.

The jitter of every edge on the way from the reference pin to the pump, and
from the VCO to the serializer, is estimated by freezing its stage at the
instant of its crossing. The stage's inputs are held by sources at their
levels at that instant, .noise gives its output noise, and the noise over
the edge's slew is that edge's timing noise. A frozen stage keeps its full
gain for as long as the noise lasts, so the estimate errs high. The stages
are the reference buffer's two inverters, behind a full-swing 150 MHz sine
and behind a pulse with 150 ps edges through 50 Ohm and the pad's 150 fF
(the sine is worse and is taken), the four stages on the clock-to-output
path of each PFD flip-flop, the tap and every TSPC stage's output inverter
and its three latch nodes, and the CML divider and each stage of the clk_0
path. The TSPC latches settle at a rail when frozen, and all three are
counted, which errs high again. Each edge's timing noise is kept at its own
offsets below half its rate, and the part above is folded flat into that
band, as sampling at the edge does. The reference-side edges pass through
the loop's reference transfer, and the clk_0 path is returned through the
loop like the VCO, because clk_0 also clocks the tap. Every source passes
through the linear loop at the measured R, C1, C2, Icp and KVCO (4.14 MHz
bandwidth, 216 MHz/V).

The following table gives each source's share of the I clock's jitter
variance from 10 kHz to 75 MHz, from the noise bench of the sign-off run
of commit 4425286 (noise estimate, schematic, section 1). The rms jitter
column is the square root of each share of the total variance.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of variance
     - rms jitter
   * - reference buffer, behind the sine
     - 36.5 %
     - 0.44 ps
   * - charge pump
     - 24.9 %
     - 0.37 ps
   * - PFD flip-flops
     - 17.5 %
     - 0.31 ps
   * - VCO tail bias (bias generator, filter and tail device)
     - 6.8 %
     - 0.19 ps
   * - tap and TSPC output inverters
     - 5.9 %
     - 0.18 ps
   * - reference
     - 3.8 %
     - 0.14 ps
   * - VCO core (pairs and tank)
     - 1.4 %
     - 0.09 ps
   * - TSPC latches
     - 1.3 %
     - 0.08 ps
   * - filter resistor
     - 1.0 %
     - 0.08 ps
   * - CML divider and clk_0 path
     - 0.8 %
     - 0.07 ps
   * - total
     - 100 %
     - 0.734 ps, against 1.5 ps

.. image:: ../plots/phase_noise.png

The rms jitter of one edge is 803 fs for the reference buffer behind the
sine (133 fs behind the pulse), 469 fs for the PFD, 305 fs for the tap and
output inverters, 241 fs for the latches and 176 fs for the clk_0 path.
These sit on every reference edge, and the loop passes them in band with
the gain of 32 in phase, so the reference buffer and the PFD outweigh the
reference itself. The edge sources together give 0.58 ps against the
plan's 0.15 ps for dividers and buffers, and the pump and filter resistor
0.37 ps against 0.2 ps (open items jitter-edge-allocation and
jitter-pump-allocation). The total holds the row with 0.77 ps to spare.
Before the in-band sources were added and the bias was fed from the
generator, the estimate was 0.442 ps (CI run on commit 6aad0b2).

The free-running VCO has -97.8 dBc/Hz at 1 MHz and a figure of merit of
167.1 dB at 2.68 mW (noise bench of the same run). The course VCO of LC
Oscillators and Phase Noise, Sections 11.7 and 11.8, reaches -116.7 dBc/Hz
at 1 MHz and 191.6 dB at 0.766 mW. Most of the difference is the tail bias.
In this VCO the frequency moves by about 150 MHz per mA of tail current,
against the course VCO's 25.4 MHz/mA, and the bias generator's mirror raises
the tail-gate noise by 4.3 dB at 1 MHz over an ideal feed (vco_bias noise
testbench at tt, generator against an ideal 50 uA source), so the tail
bias alone sets -98.2 dBc/Hz at 1 MHz, 94 % of the VCO's noise there (the
bench's VCO measurement run alone at tt, outside the sign-off). The pairs
and the tank alone gave -110.7 dBc/Hz and 179.9 dB with the ideal feed
(``python3 -m selvedge.isf --corner tt``, schematic load, not rerun). The
rest is the lower tank Q (8.4 with the specification's coil of Q 11,
against 14.9) and the larger current that the rail-to-rail swing and the
divider's input need. Inside the loop's bandwidth the loop suppresses the
VCO's noise, so the VCO core and its bias give 8.2 % of the jitter. The
tail-gate gain is -0.39 GHz/V at ss and -4.41 GHz/V at ff by the same
measurement run outside the sign-off, so the VCO's close-in noise is worst
at ff. The noise bench runs at tt only, as the row asks.

8 Controller
============

The controller (rtl/pll_controller.sv) is synthesisable SystemVerilog clocked
by clk_ref. It starts the macro, chooses the band, closes the loop and
watches lock. Its reset is asserted at once and released on clk_ref. The
window counters, the activity monitor's toggle and the reference watchdog
(section 8.4) run on div_out.

The controller's ports are given below. The register port and the status
outputs are ports of the macro (section 2), and the others connect to the
analog core inside it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - buffered reference, the controller's main clock
   * - rst_n
     - input
     - reset, active low, asserted at once and released on clk_ref
   * - div_out, flag
     - input
     - divided VCO clock and window-detector flag from the macro
   * - en, pump_en, hold, band[3:0]
     - output
     - to the macro's ports of the same names
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - input
     - register port
   * - reg_rdata[7:0]
     - output
     - register read data
   * - locked, lock_lost, cal_fail
     - output
     - status, also in the STATUS register

8.1 Sequence
------------

The states below are read from the STATE register.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs
     - Leaves when
   * - 0
     - RESET
     - en, pump_en low, hold high, band 8
     - the first clk_ref after reset
   * - 1
     - START
     - en high, hold high, pump off
     - 128 reference cycles have passed, for the VCO and the hold to settle
   * - 2
     - SEARCH
     - hold high, pump off, band under trial
     - a band is chosen (to VERIFY), or the search misses by more than 4
       counts, div_out stops or a window times out (to FAILED)
   * - 3
     - ACQUIRE
     - hold low, pump on
     - 64 consecutive cycles, each with a divided edge and without flag (to
       LOCKED); after 512 cycles or a stopped div_out the search runs once
       more, and a second such ending goes to FAILED
   * - 4
     - LOCKED
     - pump on, locked high
     - 8 consecutive flagged cycles, a whole-cycle count of 254 or less or
       258 or more, or a stopped div_out, each of which sets lock_lost and
       restarts the search
   * - 5
     - FAILED
     - cal_fail high, hold high, pump off
     - a restart through the CONTROL register
   * - 6
     - VERIFY
     - hold high, pump off, chosen band
     - the chosen band's second count agrees with the search (to ACQUIRE),
       or else the search runs once more, and a second disagreement, a
       stopped div_out or a window timeout goes to FAILED

A reference outage (section 8.4) sends every state but RESET to SEARCH once
the reference returns, and sets lock_lost.

The search counts the rising and the falling edges of div_out, each on its
own counter, over a window of 256 reference cycles, so the target sum is 512
and one count is 9.375 MHz at the VCO. The window is opened on the falling
edge of clk_ref. Codes are tried from the MSB down, and a code is kept while
its sum is above the target, because a higher code runs slower. The chosen
band is the nearer of the last kept and the last rejected code, ties going
to the slower band. When every bit is rejected, code 0 is counted on its
own. The first window waits 128 cycles after a restart from ACQUIRE or
LOCKED, because C1 follows the hold through R with a time constant near
0.25 us, and later windows wait 16 cycles. A band override replaces the
search by one window at the given code. The override is read when a search
begins, so one written while the loop runs or is locked takes effect at the
next search (a restart through the CONTROL register, a loss of lock or a
reference outage), not at once.

The chosen band, or the override's code, is then counted once more in
VERIFY, 16 cycles after the choice. A lost or added reference period changes a count by 2, while two
counts of one code on a steady reference differ by at most one. The search
is therefore repeated once when the second count differs from the search's
own count of that code by 2 or more, or misses the target by more than 3
counts, and a second such count sets cal_fail.

The reference watchdog (section 8.4) also reports a lost reference edge. Its
toggle is sampled on both edges of div_out, and a skip is signalled when no
change arrives for two divided cycles, measured to half a cycle. A running
reference changes the toggle every 0.92 to 1.13 divided cycles over the
bands, so a skip means that a reference edge was lost or that two edges came
close enough to hide each other. A search or verifying window in which a
skip arrives is void, and the same code is counted again after 16 cycles.
Gaps of one reference period and double edges 0.2 ns apart are mostly caught
this way too, and the verifying window catches a count they leave on the
chosen band (note controller-lost-reference-edge).

In ACQUIRE a cycle counts toward lock only when the div_out activity
monitor has seen a divided edge in it, because the window detector holds its
last flag without one. A stopped div_out therefore never completes a lock.
It is caught by the activity watchdog after 16 quiet cycles, as in SEARCH and
LOCKED, and the sequencer returns to SEARCH, where a div_out that is still
stopped sets cal_fail at the next edge. A second stop, or a second timeout,
in a later ACQUIRE sets cal_fail from ACQUIRE.

The activity monitor (rtl/pll_div_monitor.sv) toggles a flop on every
falling edge of div_out and samples it on clk_ref through a two-flop
synchroniser. A change of the toggle seen in a cycle is the divided edge of
ACQUIRE, and 16 cycles without one raise div_dead. Lock places div_out's
rising edge on clk_ref's rising edge, so the toggle changes half a divided
cycle from the edge that samples it. The TSPC chain's duty cycle is 50.4 to
50.8 % at tt, ss, ff and the four crossings (``make bench B=tspc_div2``,
schematic, at 150 MHz out on commit f5bbc4b), which places the change
about 3.3 ns from the sampling edge at 153.75 MHz. In SEARCH and
VERIFY div_out runs at the trial band's frequency, and the toggle can stay
at the sampling edge for 16 cycles only while that frequency is within
about 0.1 % of the reference. Alternating resolutions there would read as a
stopped div_out and set cal_fail (note on the activity monitor sampling its
toggle at the toggle's edge in lock).

The controller does not check the reference frequency. cal_fail is set only
when the chosen band misses the target by more than 4 counts (37.5 MHz at
the VCO), so a reference outside 147.5 to 153.75 MHz whose 32nd harmonic a
band reaches from mid-rail within that margin is searched, acquired and
locked like one inside the range. The specification's figures hold only
inside the range.

Without a retry, the sequence from reset to ACQUIRE takes 128 cycles of
START, four or five search windows and the verifying window, each of 256
cycles after 16 cycles of settling and with about 7 cycles of handshake,
which is at most 1804 reference cycles, or 12.2 us at 147.5 MHz. Acquisition takes 0.3
to 1.0 us in the models, so lock is declared within about 13.3 us, against
the 15 us of the lock_time row. The 512 cycles of ACQUIRE are a watchdog and
not part of this budget. A void window adds 1.9 us, and a repeated search
9.5 to 11.4 us.

The logic bench (benches/logic.py) runs the controller in Icarus around the
real-number models of tt, ss and ff, and of the ss_hot_high and ss_cold_high
crossings for the search and the lock at both reference ends (section 9.1):
the search at every band boundary and
both reference ends, odd and even counts across a boundary, a locked div_out
swept over one period with a random sampling aperture over 1000 windows,
a locked div_out held at the activity monitor's sampling edge,
bands that cannot reach the target, div_out stuck and stopping, an
unreachable override, a calibration that cannot succeed, loss of lock by
flags and by count on both sides of each bound, the registers, a read of
the count that straddles an update, and reset. The reference outage cases
of section 8.4 and a reset released with no reference at all run there too,
and the sweep of div_out over one period runs at both ends of the reference
range. The cases of the verifying window, the void window, the ACQUIRE
watchdog and the held div_out are listed below with the ending that each
must reach. Cycles are reference cycles.

.. list-table::
   :header-rows: 1

   * - Case
     - Models
     - Required ending
   * - div_out stopped 20, 40 and 60 cycles into ACQUIRE, and for 2 us
       from 40 cycles, at 152.406 MHz
     - tt, ss, ff
     - FAILED with cal_fail alone within 23 cycles of the stop, locked never
       high and the pump on for no more than 23 cycles meanwhile, still
       FAILED once div_out runs again
   * - reference gaps of 1, 3 and 7 periods and a double edge 0.2 ns apart,
       100 cycles into each window of one search at 151.8 MHz, the
       verifying window included
     - tt, ss, ff
     - ACQUIRE on the nearest band, with or without a repeated search, and
       no status. A gap of 3 periods or more must void its window.
   * - the VCO moved by 2.5 counts in the first verifying window, at
       150 MHz
     - tt, ss, ff
     - one repeated search, then ACQUIRE on the nearest band
   * - the VCO moved by 2.5 counts in both verifying windows, and a band
       override whose count misses the target by 4
     - tt
     - FAILED with cal_fail after two verifying windows, within 3519 cycles
   * - 16 searches from random count phases (seed 5) at 147.5 and at
       153.75 MHz
     - tt, ss, ff
     - ACQUIRE on the nearest band after one verifying window, never a
       repeated search
   * - div_out at the reference frequency, its rising edge held 20 ps after
       and 30 ps before clk_ref's rising edge, every synchroniser resolving
       at random inside a 100 ps aperture (seeds 3 to 6), at 147.5 and
       153.75 MHz
     - none (the controller alone)
     - LOCKED for 1,500,000 cycles after lock, no lock_lost, no cal_fail,
       whole counts 255 to 257 and the reference watchdog never firing

In a run of benches/logic.py on the sources of this revision (``taskset -c
0,1 build/venv/bin/python benches/logic.py``), outside the sign-off and on
the committed sets of tt, ss, ff, ss_hot_high and ss_cold_high, the 191
cases passed, the longest lock took 11.18 us, and
no output was unknown after reset. Every window of the glitch cases was
void, and no search from a random count phase was repeated. In each held
case the monitor's synchroniser saw one sample in the aperture, at
start-up, while the reference watchdog's falling-edge synchroniser saw one
on every cycle (section 8.3). Yosys synthesises the controller to 1391
cells with no latch. The cal_fail bound of 4 counts lies inside the bracket
of 3.51 to 5.60 counts that the five fitted sets allow.

The run took 305 CPU seconds and 194 s of wall time on two cores. The held
cases run one after another on a second core beside the others.

8.2 Registers
-------------

The register port is synchronous to clk_ref. A write takes effect at the
rising edge where reg_we is high, and reg_rdata gives the addressed register
one cycle after the address.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0x0
     - STATE
     - [2:0] state code, 0 to 6 (section 8.1)
     - read
     - 0
   * - 0x1
     - STATUS
     - [0] locked, [1] lock_lost (write 1 to clear), [2] cal_fail
     - read, [1] write 1 to clear
     - 0
   * - 0x2
     - BAND
     - [3:0] band in use
     - read
     - 8
   * - 0x3
     - OVERRIDE
     - [3:0] band code, [7] enable
     - read and write
     - 0
   * - 0x4
     - CONTROL
     - [0] restart
     - write
     - 0
   * - 0x5, 0x6
     - COUNT
     - last window's sum, [7:0] at 0x5, [9:8] at 0x6
     - read
     - 0

A read of COUNT at 0x5 takes a copy of the whole sum, and 0x6 returns the
upper bits of that copy, so the low byte must be read first. Two reads that
straddle an update then return one whole value.

The register port is timed against the clk_ref port with the values below,
which the flow takes as its I/O constraints (section 8.3).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - reg_addr, reg_wdata, reg_we setup to clk_ref rising
     - 2.0 ns
   * - hold after clk_ref rising
     - 0.5 ns
   * - reg_rdata, locked, lock_lost, cal_fail valid after clk_ref rising
     - 2.5 ns at most
   * - output held after clk_ref rising
     - 0 ns

8.3 Implementation
------------------

The controller is placed and routed by the kit's stock OpenROAD flow
(benches/flow.py with flow/config.mk and flow/constraint.sdc, ``make flow``).
Yosys reads the SystemVerilog through slang. The flow repairs the slow and
the fast corner together, and the bench then extracts the routed layout
with OpenRCX and times it one corner at a time with OpenSTA, slow Liberty
(1.08 V, 125 C) and fast Liberty (1.32 V, -40 C), with a 5 % derate (0.95
early, 1.05 late) on cells and nets. One nominal RCX rule set serves both
corners.

clk_ref is constrained at 6.504 ns, the period at 153.75 MHz. div_out is a
clock of its own at 6.0 ns, because during the search it follows the band
under trial, up to 5.318 GHz at ss, or 166 MHz after the divider. The two
clocks are treated as asynchronous. Each crossing ends on a synchroniser's
first stage, on the count bus that the handshake holds steady, on the
div_out flops' reset, on the reset of a reset synchroniser, or, for the
reference watchdog's output, on the ports that it gates, and is bounded by
a 6.0 ns maximum delay. The watchdog's path to the ports is bounded from div_out with
the output budget included, because clk_ref may be stopped when it acts. Inputs are driven by
sg13g2_buf_4 and outputs carry 10 fF. The analog core's outputs into the
controller (flag) and the controller's outputs to it (en, pump_en, hold and
band) get half a period and the status outputs' budget, because the core's
own clock-to-output delays are not characterised. rst_n is timed for
recovery.

In lock the clocks are not asynchronous. div_out then runs at the
reference period with its rising edge on clk_ref's, and a crossing can
sample at the same instant on every cycle. The bench therefore times the
routed layout a second time at each corner with div_out as a 6.504 ns
clock in phase with clk_ref at the ports (flow/lock.sdc and
flow/lock_timing.tcl), its falling edge at the TSPC chain's duty cycle of
that corner (50.8 % slow, 50.4 % fast, section 8.1), clocks propagated and
the same derate. The uncertainty between the two clocks is 0.15 ns, the
specification's 100 ps bound on the mean phase error in lock and 50 ps for
jitter and for the wires from the PFD's inputs to the controller's pins.
The activity monitor's capture must keep positive setup and hold slack
there.

Four other crossings sample at the launching edge in lock by design. The
table below lists them with their slack in that check (``taskset -c 0,1
make flow`` on commit e33f560, routed layout) and the reason each is safe.
The first-stage slacks of every crossing are in the bench's
flow_summary.txt.

.. list-table::
   :header-rows: 1

   * - Crossing (first stage)
     - Launch, capture
     - Slack in lock, slow and fast
     - Why it is safe
   * - rising counter's done toggle (window.rise_done_sync)
     - div_out rising, clk_ref rising
     - hold -0.072 ns and -0.120 ns
     - It changes once a window, and a sample at the change costs the
       handshake one cycle. The count bus is steady until the next window.
   * - rising skip toggle (window.skip_rise_cell)
     - div_out rising, clk_ref rising
     - hold -0.078 ns and -0.124 ns
     - It changes only after a lost reference edge, and is seen one cycle
       late at worst.
   * - reference watchdog's toggle into its falling-edge synchroniser
       (watchdog.toggle_fall_sync)
     - clk_ref falling, div_out falling
     - setup -0.874 ns and -0.445 ns
     - The rising-edge synchroniser, half a divided cycle away, sees every
       change.
   * - window enable into the falling counter (counter_fall.window_sync)
     - clk_ref falling, div_out falling
     - setup -0.826 ns and -0.428 ns
     - The falling count may open or close one edge early or late, which
       the whole-cycle count of 255 to 257 in lock allows.

The following table gives the flow's figures from ``taskset -c 0,1 make
flow`` on commit e33f560, outside the sign-off, timed on the extracted
routed layout. The sign-off run of commit 59e3bed, before the verifying
window and the skip signal, gave 0.502 ns of setup and 0.062 ns of hold
slack with 1443 cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - detailed route violations (row logic_routed)
     - 0
   * - worst setup slack, slow and fast (row logic_setup)
     - 0.607 ns and 1.324 ns
   * - worst hold slack, slow and fast (row logic_hold)
     - 0.177 ns and 0.0635 ns
   * - setup slack of clk_ref and of div_out paths, slow corner
     - 0.607 ns and 1.341 ns
   * - hold slack of clk_ref and of div_out paths, fast corner
     - 0.063 ns and 0.068 ns
   * - register port setup and hold slack, worst corner
     - 0.637 ns and 0.177 ns
   * - register and status output slack, valid and held, worst corner
     - 0.995 ns and 0.331 ns
   * - activity monitor's capture with the clocks in phase, setup slack,
       slow and fast (lock_monitor_setup_slack_slow_ns, _fast_ns)
     - 2.680 ns and 2.929 ns
   * - activity monitor's capture with the clocks in phase, hold slack,
       slow and fast (lock_monitor_hold_slack_slow_ns, _fast_ns)
     - 3.252 ns and 3.167 ns
   * - core and die area
     - 50313 um2 and 68210 um2
   * - cells (flip-flops), cell area
     - 1643 (219), 25015 um2

The worst setup path runs at the slow corner from the reference watchdog's
release synchroniser to the pump_en port, in clk_ref, arriving at 1.693 ns
against 2.300 ns. The worst hold path is at the fast corner between the two
stages of the rising skip toggle's synchroniser, in clk_ref. With the
watchdog added, the
path from the band choice's arithmetic through the window abort to the
window's count registers left 0.003 ns at the slow corner (a run of
benches/flow.py before the change below). A band that
misses is chosen only as its window completes, when the window is idle
already, so that choice no longer aborts the window, and the slack came
back to 0.502 ns.

8.4 Reference outage
--------------------

The controller is clocked by the reference and cannot see it stop. With the
reference stopped, the PFD's DN side stays on and the pump drives vctrl
towards ground, where a varactor sees up to 1.5 V from gate to channel. The
reference watchdog (rtl/pll_ref_watchdog.sv) is clocked by div_out, which
keeps running from the VCO. A toggle launched on every falling clk_ref edge
is synchronised on both edges of div_out, and the watchdog fires after 8
divided cycles with no change. Its output is a flop of its own and reaches
hold, pump_en, locked and lock_lost through gates alone, so the macro is
held while clk_ref is stopped. The same synchronisers give the skip signal
of section 8.1.

The outputs during and after an outage are given below, in divided cycles
counted from the last rising reference edge.

.. list-table::
   :header-rows: 1

   * - When
     - Outputs
   * - by the 12th rising div_out edge
     - hold high, pump_en low, locked low, lock_lost high
   * - for as long as the reference is stopped
     - the same, with en and band as they were
   * - second clk_ref edge after the watchdog sees the reference again
     - the hold is released through a reset synchroniser on clk_ref, and
       the sequencer, which has set lock_lost on the second returning
       edge, starts a new search
   * - about 11 us after the return
     - locked high again, lock_lost still set until cleared

The search after an outage waits 128 cycles before its first window, as
after a loss of lock, because the VCO has run on the hold. An outage in
FAILED also starts a new search and clears cal_fail. A stopped div_out
freezes the watchdog and is caught by the div_out activity watchdog instead
(section 8.1). A div_out slower than about half the reference would read as
a lost reference. The VCO's range keeps div_out above 0.92 times the
reference, so this cannot arise in any band.

The lock bench (benches/lock.py) goes on from its 40 locked cycles into an
outage of the whole transistor loop, with the phase generator extracted.
The reference is held low after a falling edge. The controller is not in
this run: the bench drives hold high and pump_en low through 1 kOhm with
100 ps edges at the watchdog's bound, the 12th rising div_out edge after the
last rising reference edge, predicted from the locked divided period
stretched by the VCO's tuning down to the pump's floor. Sign-off runs the
outage at tt alone, and ``make outage CORNER=ss`` runs the same bench with
its outage at another corner. The tt column gives the sign-off run of commit
4425286, with the phase generator extracted. The ss and ff columns give
``make outage`` runs on the circuits of commit a96d2de, with the phase
generator's schematic. Stress is the largest gate-to-channel voltage of any
varactor, or gate-to-node voltage of any closed bank switch, and the time
above 1.26 V spans the first to the last instant above it, over the swing's
cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - hold asserted after the last reference edge
     - 74.6 ns
     - 75.1 ns
     - 74.4 ns
   * - lowest vctrl during the outage
     - 5 mV
     - 12 mV
     - 1 mV
   * - largest varactor stress
     - 1.44 V
     - 1.37 V
     - 1.49 V
   * - largest closed bank switch stress
     - 1.24 V
     - 1.19 V
     - 1.29 V
   * - time above 1.26 V
     - 67.2 ns
     - 65.9 ns
     - 67.4 ns
   * - stress ends after the hold
     - 1.9 ns
     - 1.6 ns
     - 1.8 ns
   * - vctrl back within 50 mV of vdd/2 after the hold
     - 11.3 ns
     - 8.8 ns
     - 11.7 ns

The pump pulls vctrl to the floor within a few reference periods, so the
varactors are stressed above their rating for about 67 ns of each outage,
and the hold ends it within 2 ns. At ff a closed bank switch sees 1.29 V in
lock as well (open item vco-switch-stress), and those switches are left out
of the outage's time above 1.26 V. The sign-off run holds the reference
low. Runs of the bench with it held high (``--stop high``, schematic, at
tt, ss and ff outside the sign-off) gave the same figures within 0.1 %.
In the controller a reference held high leaves the toggle's last change
half a period earlier, so the watchdog fires up to half a divided cycle
sooner than the bench assumes. The bench's ngspice run cannot be paused
once the loop has run, so the hold's instant is predicted and then checked
against the run's own 12th edge (note lock-outage-resume).

9 Models
========

Three models stand beside the transistors. Each takes its parameters from
the block simulations of one corner, which scripts/fit_models.py writes to a
parameter file (models/fitted/CORNER.toml, written by ``make fits`` and
committed with its generator). The blocks bench writes its own copy at each
corner of the sign-off run, so the rows are judged on the circuits of the
run and not on the committed files.

``make fits`` also writes the sets of the ss_hot_high and ss_cold_high
crossings (section 12), on whose bands the logic bench runs the search and
the lock (section 8.1). The PFD and divider chain decks find no operating
point at ss_cold_high (note op-crossing-ss-cold), so that set fits its VCO
and filter there and takes every other block from ss_hot_high, as its
header states.

9.1 Fitted parameters
---------------------

The table gives the fitted values at each corner, from ``make fits`` on the
schematic of commit 12ada68.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - band 7 at 0.6 V (c0), slope there (c1)
     - 4.824 GHz, 223 MHz/V
     - 4.863 GHz, 238 MHz/V
     - 4.758 GHz, 198 MHz/V
   * - R, C1
     - 16.0 kOhm, 12.9 pF
     - 17.9 kOhm, 14.2 pF
     - 14.3 kOhm, 11.6 pF
   * - C2, the total on vctrl at the operating level
     - 0.569 pF
     - 0.610 pF
     - 0.540 pF
   * - hold level, hold resistance
     - 0.600 V, 3.7 kOhm
     - 0.571 V, 4.9 kOhm
     - 0.630 V, 2.9 kOhm
   * - pump idle side: depth, collapse and recovery time constants
     - 0.34, 39.6 ns, 2.6 ns
     - 0.23, 41.1 ns, 3.0 ns
     - 0.31, 27.6 ns, 2.3 ns
   * - PFD reset, PFD delay
     - 207 ps, 490 ps
     - 185 ps, 684 ps
     - 195 ps, 357 ps
   * - window threshold (ref leading)
     - 484 ps
     - 498 ps
     - 479 ps
   * - reference buffer delay
     - 110 ps
     - 137 ps
     - 90 ps
   * - CML highest input, TSPC first stage highest input
     - 12.4 GHz, 6.07 GHz
     - 9.07 GHz, 4.28 GHz
     - 12.8 GHz, 6.42 GHz
   * - divider delay, VCO edge to div_out
     - 677 ps
     - 957 ps
     - 506 ps

The dividers of ``make fits`` run on the schematic phase generator, which
is why their highest inputs and delay differ from those of the blocks bench
on the extracted cell (section 4). The pump's current against vctrl is a
table in 0.05 V steps from 0 V to vdd. The VCO of each band is a cubic
fitted through its frequency at 0 V, 0.3 V, vdd/2, vdd - 0.3 V and vdd,
because the pump can drive vctrl to either rail during acquisition.

The search counts each band at the hold level, so the fitted bank there
sets which channels it can reach. The following table gives the fastest and
slowest band at the hold level in each set of the same run, with the count
of band 15 at 147.5 MHz and of band 0 at 153.75 MHz against the target of
512.

.. list-table::
   :header-rows: 1

   * - Set
     - Hold level
     - Band 0
     - Band 15
     - Counts (band 15, band 0)
   * - tt
     - 0.600 V
     - 5.151 GHz
     - 4.520 GHz
     - 490.3, 536.1
   * - ss
     - 0.571 V
     - 5.227 GHz
     - 4.515 GHz
     - 489.8, 544.0
   * - ff
     - 0.630 V
     - 5.038 GHz
     - 4.504 GHz
     - 488.6, 524.2
   * - ss_hot_high
     - 0.631 V
     - 5.331 GHz
     - 4.701 GHz
     - 510.0, 554.8
   * - ss_cold_high
     - 0.630 V
     - 5.321 GHz
     - 4.694 GHz
     - 509.2, 553.7

9.2 Real-number models
----------------------

The SystemVerilog models (models/systemverilog/) carry the analog blocks
around the controller in Icarus. Each reads the parameter file through a
generated include, and each stops the simulation with $fatal outside its
fitted range. Their equations are given below, with x = vctrl - v0.

.. list-table::
   :header-rows: 1

   * - Model
     - Behaviour
   * - vco_rn
     - f = c0 + c1 x + c2 x^2 + c3 x^3 for the band in use, the phase
       integrated exactly between changes of vctrl, band or en; fatal outside
       the fitted span of vctrl
   * - charge_pump_rn
     - I = a_up I_up(vctrl) - a_dn I_dn(vctrl), linear in the fitted tables;
       while only one side is on, the idle side's availability a falls toward
       1 - depth with the collapse time constant, and returns toward 1 with
       the recovery time constant; fatal outside the tables
   * - loop_filter_rn
     - two-node network of R, C1 and C2 (the total on vctrl), with the hold
       tie (hold_v_v through hold_r_ohm), advanced exactly by its two modes
       between steps; a fixed 10 ps step while a pump side is on
   * - pfd_rn
     - tri-state detector; both sides set clears both after pfd_reset_s, and
       each output follows its side after pfd_delay_s
   * - window_detector_rn
     - flag at the next clk_ref edge when the UP and DN rising edges differ by
       more than window_threshold_s
   * - ref_buffer_rn
     - transport delay ref_buffer_delay_s
   * - cml_div2_rn, tspc_div2_rn, divider_out_rn
     - phase of each stage followed as frequency, fatal above the stage's
       fitted highest input (cml_fmax_hz, tspc_fmax_hz), div_out after
       divider_delay_s
   * - pll_analog_rn
     - the blocks connected as in circuits/pll.sp

9.3 Verilog-A VCO and divider
-----------------------------

models/veriloga/vco_divider.va, compiled by OpenVAF, is the phase-domain VCO
and divide-by-32 of one band for the loop bench's settling runs. It takes
the same cubic, holds the frequency at its end value outside the fitted
span, loads vctrl with the varactor's fitted capacitance, and drives div_out
with 50 ps edges through 1.2 kOhm, about the last TSPC stage's inverter. The
PFD, window detector, pump and filter of those runs are transistors.

9.4 Linear loop model
---------------------

selvedge/loop_model.py gives the open-loop gain

  L(s) = Icp Z(s) KVCO / (N s) exp(-s (T/2 + t_div)),

  Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))),

with KVCO in Hz/V, T the reference period and t_div the dividers' delay. The
bandwidth is the unity-gain frequency of L and the phase margin its phase
there plus 180 deg. The model also gives the step response and the transfer
of reference, pump, resistor and VCO noise to the output. The blocks bench
evaluates it at the settled point of each of 126 channels over the
reference range (147.5 to 153.75 MHz in 50 kHz steps), with the KVCO of the fitted
curve there and the measured capacitance on vctrl.

10 Lock at the corners
======================

Two benches run the whole loop at every corner. Each first finds its own
band and vctrl at the corner (selvedge/operating_point.py): the band from the
controller's search on the VCO testbench, and the vctrl at which div_out
meets 150 MHz on a line through a run of the whole loop with the pump off
and vctrl held at vdd/2. The loop bench takes the line's slope from a second
loop run with vctrl preset 0.15 V toward the target, because it also places
the Verilog-A VCO's curve on both loop levels; the lock bench takes it from
the VCO testbench at the same two levels, which at tt put the preset 0.7 mV
above the loop bench's (0.542 V against 0.540 V).

The controller is not part of these runs. They start near lock, where its
outputs are static, so the benches drive en, pump_en, hold and the band code
themselves.

The lock bench (benches/lock.py) runs every block on transistors for 40
reference cycles from that point, with div leading the first counted
reference edge by 0.6 ns at the sources. It is one ngspice run that pauses
(selvedge.spice.Session): with the pump off and the reference still, it
runs until two divided edges one period apart have come after 12 ns, and the
reference is then set to start one cycle before the first counted edge,
which is the next divided edge plus 0.6 ns, with the pump enabled 1.5 ns
after the reference starts. Earlier the reference ran from the first
divided edge with the pump off, and the divided edge before the first
counted one came 54 ps (tt) and 38 ps (ff) later than in the pre-run with
the reference still; the cause was not looked into. Now it comes 6 ps and
8 ps after the edge extrapolated from the pause (``signoff sim
signoff/pll.toml lock`` at tt and ff, before and after), so the error at
the first counted edge is nearer the 0.6 ns asked at the sources plus the
buffer's delay. The table gives its figures from the sign-off run of
commit 4425286 (section 3).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - band, preset vctrl
     -
     - 7, 0.542 V
     - 8, 0.574 V
     - 6, 0.656 V
   * - phase error at the first counted reference edge
     - at least 0.6 ns
     - 0.778 ns
     - 0.802 ns
     - 0.755 ns
   * - window-detector flags in the last 16 of 40 cycles
     - 0
     - 0
     - 0
     - 0
   * - mean absolute phase error over the last 4 of 40 cycles
     - at most 100 ps
     - 54.1 ps
     - 6.8 ps
     - 69.1 ps
   * - supply power of the whole IP in lock
     - at most 36 mW at tt
     - 11.11 mW
     - 9.12 mW
     - 12.93 mW

The loop bench (benches/loop.py) runs the settling run with the Verilog-A
VCO and dividers fitted at the corner, around the transistor PFD, window
detector, pump and filter, for 72 cycles from 0.85 ns and for 40 cycles from
3 ns. It then runs 18 cycles of the whole transistor loop, ten started in
lock with div lagging by 0.3 ns and then a 0.6 ns reference step that makes
div lead. The correction's sign is judged only in cycles whose error exceeds
the larger of 50 ps and several times the measured pump offset. The
real-number SystemVerilog loop, started from the transistor run's measured
vctrl, C1 plate, frequency and error, takes the same step, and the largest
difference of their phase errors is given in percent of the step. The worse
of that and the same comparison against the 3 ns Verilog-A run is the
model_agreement figure.
The table gives the loop bench's figures from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - settling run: error at the first counted edge
     - at least 0.6 ns
     - 0.734 ns
     - 0.701 ns
     - 0.773 ns
   * - settling run: flags in the last 64 cycles
     - 0
     - 0
     - 0
     - 0
   * - settling run: mean error over the last 16 cycles
     - at most 100 ps
     - 7.04 ps
     - 7.05 ps
     - 8.67 ps
   * - transistor cycles without exactly 32 VCO periods
     - 0
     - 0
     - 0
     - 0
   * - cycles corrected with the wrong sign (judged lagging, leading)
     - 0
     - 0 (5, 11)
     - 0 (6, 9)
     - 0 (5, 13)
   * - model against transistors, against Verilog-A
     - at most 20 % of step
     - 10.73 %, 0.26 %
     - 8.66 %, 2.31 %
     - 17.41 %, 1.47 %

11 Power
========

The lock bench measures the supply power of the whole IP in lock, averaged
over the last 16 of its 40 cycles, with the buffers driving the serializer's
inputs (40 fF of gate and 30 fF of wire on each phase). The serializer loads
run from their own supply, so their own switching is not counted, while the
buffers' charging of them is. The figure is 11.11 mW at tt against 36 mW,
9.12 mW at ss and 12.93 mW at ff, in the sign-off run of commit 4425286.

The whole-loop run has one supply, so the share of each block comes from
the benches that run it alone. The following table gives them at tt
against the plan's allocation, from the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
     - Run
     - Plan
   * - VCO core and vco_bias at the operating point (4.79 GHz)
     - 2.68 mW
     - noise bench
     - 3.0 mW
   * - phase generator (CML divider, two phase paths with the serializer loads, taps)
     - 7.05 to 7.61 mW over the range
     - phases bench, extracted
     - 14.5 mW
   * - reference buffer, PFD, window detector, pump, bias, filter, TSPC chain
     - about 1 mW, the rest of 11.11 mW
     - lock bench, by difference
     - 1.8 mW
   * - whole IP in lock
     - 11.11 mW
     - lock bench
     - 13.3 mW, against 36 mW

12 Crossings
============

``make crossings`` (scripts/crossings.py) runs each block's shortest bench
once at the crossings that the specification's ranges allow, outside CI,
and judges its figures against the plan's block budgets. The crossings are
ss devices at 1.26 V with bcs passives at -40 C (ss_cold_high) and at 105 C
(ss_hot_high), ff devices at 105 C and 1.14 V with wcs passives
(ff_hot_low), and tt devices with wcs passives at 1.14 V (tt_wcs_low) and
with bcs passives at 1.26 V (tt_bcs_high). The two ss crossings put the
bank highest and the two low-supply crossings lowest. The VCO runs every
band every 0.1 V, and the search's reach is judged by band 15 and band 0 at
mid-rail, where the search holds vctrl.

The VCO rows come from ``make vco-crossings`` on commit 12ada68, after
the bank was widened (note vco-mid-rail-coverage), and the divider rows and
the ss_hot_high column from scripts/crossings.py on the same commit, whose
dividers run at 1.1 times that VCO's top. The other rows come from an
earlier ``make crossings`` run, which took 58.5 minutes of wall time on two
processes, and their blocks have not changed since. The following table
gives the judged figures.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12 12

   * - Block, figure
     - Budget
     - ss_cold_high
     - ss_hot_high
     - ff_hot_low
     - tt_wcs_low
     - tt_bcs_high
   * - ref_buffer, edge at the PFD from a pulse
     - at most 50 ps
     - 27.1 ps
     - 32.5 ps
     - 30.6 ps
     - 32.3 ps
     - 27.0 ps
   * - ref_buffer, edge at the PFD from a full-swing sine
     - (50 ps, open)
     - 73.4 ps
     - 77.7 ps
     - 74.4 ps
     - 80.2 ps
     - 68.6 ps
   * - pfd, reset pulse width
     - present
     - 174 ps
     - 153 ps
     - 221 ps
     - 228 ps
     - 185 ps
   * - pfd, net pulse at +200 ps and -200 ps skew
     - right sign
     - 201, -263 ps
     - 207, -289 ps
     - 187, -247 ps
     - 195, -258 ps
     - 195, -251 ps
   * - pfd, least gap of the complementary pairs
     - at least 0 ps
     - 6.6 ps
     - 15.0 ps
     - 7.3 ps
     - 9.8 ps
     - 7.0 ps
   * - window_detector, threshold with ref leading, div leading
     - 0.4 to 0.65 ns
     - 0.449, 0.514 ns
     - 0.356 (missed), 0.440 ns
     - 0.537, 0.600 ns
     - 0.543, 0.611 ns
     - 0.444, 0.502 ns
   * - charge_pump, current in the control window
     - 237.5 to 262.5 uA
     - 250 to 253 uA
     - 246 to 256 uA
     - 249 to 258 uA
     - 248 to 252 uA
     - 252 to 257 uA
   * - charge_pump, UP/DN mismatch
     - at most 5 %
     - 1.2 %
     - 3.5 %
     - 3.1 %
     - 1.1 %
     - 1.6 %
   * - bias_gen, each output
     - 50 uA +-20 %
     - 50.3 to 50.5 uA
     - 50.6 to 50.7 uA
     - 50.9 to 51.1 uA
     - 50.1 to 50.3 uA
     - 50.8 to 51.0 uA
   * - buffers, duty cycle (sine-driven, schematic)
     - 47 to 53 %
     - 51.0 %
     - not measured (failed)
     - 50.0 to 50.3 %
     - 50.4 to 50.7 %
     - 50.0 %
   * - op, bias currents of the whole PLL
     - design +-20 %
     - no operating point
     - pass
     - pass
     - pass
     - pass
   * - vco, lowest and highest frequency in the window
     - 4.72 GHz or lower, 4.92 GHz or higher
     - 4.637, 5.397 GHz
     - 4.644, 5.413 GHz
     - 4.284, 5.014 GHz
     - 4.390, 5.179 GHz
     - 4.557, 5.273 GHz
   * - vco, band 15 and band 0 at mid-rail
     - 4.72 GHz or lower, 4.92 GHz or higher
     - 4.694, 5.319 GHz
     - 4.701, 5.331 GHz
     - 4.328, 4.948 GHz
     - 4.439, 5.111 GHz
     - 4.610, 5.196 GHz
   * - vco, least tuning of a band in the window
     - at least 100 MHz
     - 112.8 MHz
     - 116.4 MHz
     - 90.8 MHz (missed)
     - 96.6 MHz (missed)
     - 110.6 MHz
   * - vco, KVCO at the settled points
     - 160 to 250 MHz/V
     - 189 to 219 MHz/V
     - 185 to 215 MHz/V
     - 208 to 246 MHz/V
     - 224 to 251 MHz/V (missed)
     - 181 to 214 MHz/V
   * - cml_div2, divides at 1.1 times the VCO's top
     - divides
     - 5.96 GHz
     - 5.99 GHz (missed)
     - 5.56 GHz
     - 5.73 GHz
     - 5.83 GHz
   * - tspc_div2 chain, divides by 16 at 1.1 times half the VCO's top
     - divides
     - 2.98 GHz
     - 2.99 GHz
     - 2.78 GHz
     - 2.87 GHz
     - 2.92 GHz

Band 15 tunes 90.8 MHz at ff_hot_low and 96.6 MHz at tt_wcs_low, because
the wcs passives raise the fixed capacitance against the varactor, and the
widened bank lowered it from 94.7 and 100.4 MHz. Those bands then lie below
every channel, and the channels settle in bands 0 to 4 at ff_hot_low and 4
to 8 at tt_wcs_low, so the range and overlap rows still hold there. The
KVCO of 251 MHz/V at tt_wcs_low is the slope between two points 0.1 V apart
at 4.91 GHz in band 4 (249 MHz/V before the bank change).

Three cases of the ss_hot_high crossing, which was added with the bank
change, fail in blocks that did not change. The window detector flags at
0.356 ns with ref leading, below 0.4 ns. The schematic CML divider, driven
by the bench's 0.45 V sine at 0.6 V, divides at 5.0 GHz and not at 5.2 GHz
or above, while with 0.55 V at 0.63 V, nearer the VCO's own swing at
1.26 V, it divides at 5.99 GHz. The sine-driven phase generator bench,
with the same drive at 4.8 GHz, gives too few clk_0 edges to be measured.
These stay on the open list (crossing-ss-hot-high). The top-level operating point
(benches/op.sp) finds no DC solution at ss_cold_high, because the TSPC
stages' dynamic nodes have no DC path but leakage with the divided clocks
static (note op-crossing-ss-cold). The TSPC chain itself divides there. It
stays on the open list, as do the tuning and KVCO misses above. The PFD
bench converges at ss_cold_high with its five skews, while the fit's run of
one skew finds no operating point there (section 9). The window detector's thresholds were
checked again at 20 ps steps at ff_hot_low and tt_wcs_low, the two nearest
0.65 ns, and gave at most 0.591 ns. The lock, loop, blocks and phases
benches were not run at the crossings, and no mismatch samples were run
there.

13 Run time
===========

The last CI run, on a clean clone of commit 56547b6 on eight cores
(``bash .ci/run`` with an empty HOME), took 49.3 minutes of wall time. Its
benches and faults took 263 CPU minutes as the CI log prints them: the lock
bench 1078 to 1545 s a corner, the loop bench 1035 to 1263 s, the blocks
bench 593 to 627 s, the noise bench 712 s, the logic bench 343 s with its
held div_out cases, and the four faults 25 minutes together. No 2-core run
was made on this commit. Scaled from the 2-core runs below, it would take
about 135 to 150 minutes against the 100 minutes allowed (open item
ci-run-time). The rest of this section is the 2-core measurement on commit
fbdd3e6 and the cuts made after it.

The run of section 1 is the project's measurement of CI on a 2-core
machine: a clean clone of commit fbdd3e6 beside nothing but the shared
folder, ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, with nothing
else busy on the 8-core machine. ``signoff run`` counts the cores the
process may use, so it ran two benches side by side. The whole run took
89.2 minutes of wall time (``time``: 89 min 12 s real, 173.6 min user),
against the 100 minutes allowed: 4462 s for the benches of signoff/pll.toml,
744 s for its faults, which run after them, and 2.4 minutes for the
package check, the set-up, the unit tests (56 s), the layout and
signoff/phase_gen.toml. The benches and faults took 10362 CPU seconds,
172.7 CPU minutes, against 273 in the run before (8 cores, commit
e5e3fa5).

signoff runs the benches in the order of the specification's rows, so the
blocks bench, the noise bench and the phases samples run first and the
lock and loop benches, the longest, run last; with two cores the six of
them pair up in three rounds of 14 to 19 minutes. The faults then run side
by side, one core each, and the blocks bench's fault runs its three
corners one after another, each on its own two workers.

Each bench's wall and CPU time, as the CI log prints them (``CI: pll
spec/BENCH/CORNER``):

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - tt, wall / CPU (s)
     - ss
     - ff
     - CPU, all corners (s)
   * - lock
     - 1040 / 1039
     - 922 / 921
     - 1135 / 1135
     - 3094
   * - loop
     - 986 / 984
     - 851 / 850
     - 1033 / 1031
     - 2865
   * - blocks (two workers)
     - 515 / 495
     - 483 / 486
     - 379 / 464
     - 1445
   * - phases, matched
     - 27 / 27
     - 26 / 26
     - 30 / 30
     - 83
   * - phases, 30 samples at tt (27 to 48 s wall each)
     - 848 / 833
     -
     -
     - 833
   * - noise (two ngspice processes)
     - 312 / 259
     -
     -
     - 259
   * - flow (no corner)
     - 244 / 264
     -
     -
     - 264
   * - logic (no corner)
     - 34 / 34
     -
     -
     - 34
   * - fault circuit_row_filter_resistor (blocks)
     - 237 / 450
     - 299 / 518
     - 205 / 393
     - 1361
   * - fault logic_whole_count_high (logic)
     - 34 / 34
     -
     -
     - 34
   * - signoff/phase_gen.toml: phases
     - 30 / 30
     - 29 / 29
     - 32 / 32
     - 91

The fault circuit_buffer_bias_mirror runs the operating-point test, which
prints no bench time; the faults took 744 s in all.

CPU time by part, from the same run (``cpu_PART_s`` in each bench's
command.log; the blocks bench's parts run two at a time, so their wall time
is longer than their CPU time there):

.. list-table::
   :header-rows: 1

   * - Bench, part
     - tt (s)
     - ss (s)
     - ff (s)
   * - lock: VCO testbench runs of the search
     - 22
     - 17
     - 21
   * - lock: loop held at vdd/2
     - 70
     - 67
     - 66
   * - lock: lock run up to the pause
     - 60
     - 50
     - 50
   * - lock: lock run, 40 counted cycles
     - 887
     - 786
     - 997
   * - loop: VCO testbench runs of the search
     - 16
     - 19
     - 16
   * - loop: loop held, loop preset
     - 61, 63
     - 64, 61
     - 79, 77
   * - loop: pre-run
     - 75
     - 76
     - 95
   * - loop: 18 step cycles
     - 547
     - 451
     - 522
   * - loop: characterisation
     - 41
     - 39
     - 42
   * - loop: Verilog-A runs
     - 180
     - 140
     - 198
   * - blocks: VCO, low and high bands
     - 83, 75
     - 72, 76
     - 85, 78
   * - blocks: dividers, window detector
     - 116, 94
     - 105, 104
     - 87, 95
   * - blocks: vctrl capacitance, pfd, pump, reference buffer
     - 31, 14, 6, 4
     - 30, 17, 6, 4
     - 24, 12, 6, 4
   * - blocks: spur, search, lock time
     - 47, 24, 1
     - 47, 24, 1
     - 46, 24, 2
   * - noise: VCO kicks and frozen runs, edges, loop
     - 204, 34, 20
     -
     -

Cuts made for this run, each measured at one corner before and after on
this machine (``signoff sim signoff/pll.toml BENCH --corner C``, one bench
a core with five to seven others busy, so single figures carry the
machine's spread; the same deck took 5.0 to 9.3 s at different times):

- The VCO testbench (benches/vco.sp) is loaded by the drawn CML divider
  alone, extracted as a cell of its own in signoff/pll.toml, with 12 fF on
  each divider output for the buffers' inputs and the tank wires at 8 fF as
  in circuits/pll.sp, in place of the whole extracted phase generator with
  its serializer loads. A 12 ns deck at tt took 3.3 s against 12.9 s, and
  the blocks bench's VCO part about 160 s against 444 s at tt. The figures
  it moves are listed in section 3. The tuning step moved to a deck of its
  own (benches/vco_step.sp, ``make vco-step``).
- The blocks bench runs its VCO in two halves and its other blocks two at a
  time, and now the spur runs beside the search and the lock time: 294 s of
  wall time for 506 s of CPU at tt, where one at a time took its CPU time.
- Source stepping at once (``.option gminsteps=0 noopiter``) on the decks
  where direct Newton and both gmin stepping methods fail: the whole loop's
  operating point took 1 to 5 s against 12 to 14 s with every node within
  45 uV at tt, ss and ff, benches/op.sp 2.6 s against 12.2 s, and the TSPC,
  divider-chain and PFD decks of the blocks bench 1 to 7 s less each. The
  loop bench at ff then read model_agreement 18.88 % against 18.87 %, and
  its charge check 14.96 % against 15.00 % (loop bench, ff, before and
  after).
- The lock bench's search runs the loop once, held at vdd/2, and takes the
  slope from the VCO testbench, which drops the preset loop run (88 s at
  tt) for one VCO testbench run (4 s); the loop bench keeps both loop runs,
  because they also place its Verilog-A VCO's curve.
- The lock bench's pre-run is folded into the lock run, which pauses by
  time until it has seen two regular divided edges (note
  lock-pause-on-edge). The pre-run took 108 s at tt and repeated the first
  24 ns of the lock run; the stretch up to the pause now takes 50 to 60 s
  and is not run twice.

The lock bench at tt took 1039 s in this run against 1380 s (``signoff sim``,
before the last three cuts, five other runs busy), the loop bench 984 s
against 1132 s, the blocks bench 495 s against 506 s.

Tried and not kept: a search from the VCO testbench's prediction alone,
corrected by a short loop run, which would have dropped both loop runs of
both benches; the loop bench's charge check at ff reads 15.00 % against its
15 % bound and stopped the bench at 15.05 % with a preset 1.3 mV lower
(note loop-charge-agreement-ff). The same check keeps the loop bench's
search and pre-run as they are, since any change of its start moves it.
Faults on the ref_spur row, which is judged at ss alone, so that the fault
would rerun one corner: ten times the UP source's width read -48.4 dBc, ten
times the PFD's blanking resistor -81.8 dBc, both inside the limit, and one
unit off the DN mirror stopped the blocks bench in the pump fit, so the
fault stays on bandwidth_low at every corner. ``abstol=1e-10`` cut the
whole loop's Newton iterations by 4 % only, and ``.option klu`` made the
lock deck slower in the review. A shorter settling time in the phases bench
was not tried: its comment gives the buffers' 2 ns time constant, and 10 ns
leaves less than 0.06 deg.

What is left: the lock and loop benches are 5959 of the 10362 CPU seconds,
and their 40 counted and 18 step cycles are kept; the loop bench's search
and pre-run (about 230 s a corner) wait on its charge check at ff; the
blocks bench's fault reruns the whole blocks bench at every corner (741 s
of wall time). The longest single bench, the lock bench at ff, sets the
least wall time on any number of cores. Each bench's ``minutes`` in
signoff/pll.toml is at least 1.4 times its longest time here.

Three more cuts were made after the 2-core CI run on commit 2be624f, which
took 119.0 minutes, ahead of the mismatch rows at ss and ff. Each was
measured at one corner before and after, one run a core with every other
core of the machine busy, from the bench's own ``cpu_s`` and
``cpu_PART_s`` lines:

- The planted circuit fault is the pump's n-side follower input with drain
  and gate swapped, which sinks 55 uA from vctrl, in place of the filter
  resistor at half its length. Its row, ref_spur, is judged at ss alone,
  so the fault reruns the blocks bench once where the old one reran it at
  tt, ss and ff (27.3 CPU minutes in the run on commit 2be624f). With the
  patch on a copy, ``signoff sim signoff/pll.toml blocks --corner ss``
  (schematic pump, extracted phase generator) read -19.5 dBc against at
  most -42 and met every other row, in 659 s of CPU. The clean blocks bench
  at ss, before the finger merge below, took 648 s and read -75.5 dBc. Slips of the hold switch were tried
  first: gates swapped or on the wrong control stopped the filter bench's
  held-level check or left the spur run with no skew that brackets lock,
  and its bulks on the wrong rails read -50.8 dBc.
- The lock bench runs its reference outage at tt alone in sign-off, and
  ``make outage CORNER=ss`` runs it at another corner (section 8.4). With
  the phase generator's schematic the lock bench at ss took 1311 s of CPU
  with the outage (``make outage``) and 870 s without it (``make lock``),
  with the same lock figures to every printed digit. The outage and its
  VCO runs took 303 s of the first, and 340 s of 1432 s in the same run
  at ff.
- Benches without mismatch run the cells with identical parallel fingers
  merged into one kit instance whose m is their count
  (``merge_fingers`` in selvedge/spice.py, called from the sign-off set-up
  in selvedge/runs.py). The sign-off netlist's 428 kit MOS instances
  become 333, of which the phase generator's 179 become 96. On a
  two-device deck, two fingers and one instance with m=2 gave the same
  currents and gate charge. The lock bench at tt (``signoff sim``,
  extracted phase generator) took 1503 s of CPU against 1880 s, its
  counted cycles 984 s against 1231 s. The loop bench at tt took 1009 s
  against 1223 s, its step cycles 557 s against 713 s, and the phases
  bench matched at tt 27.1 s against 50.7 s. The time steps differ, so
  some figures move in their last digits: the lock bench's preset vctrl
  from 0.6529 to 0.6531 V and its final phase error from 42.70 to
  42.56 ps, the loop bench's model agreement from 8.58 to 8.60 % and its
  VCO shift in the loop from -1.41 to -1.50 MHz, and the phases bench's
  quadrature error at the top of the range from 0.1199 to 0.1215 deg.
  Mismatch samples keep one instance a finger, because the kit draws
  mismatch once an instance.

14 Verification status
======================

Every row of the specification is met in the sign-off run at every corner
it names (section 3), except the quadrature rows under mismatch. On the
extracted phase generator the worst of 30 samples reads 4.18 degrees at tt
and the worst of 10 reads 4.19 degrees at ss, against 3 degrees, with no
trim; at ff the row is met with 2.86 degrees. The duty rows under mismatch
are met at every corner. These rows stay on the open list with their best
figures and recorded attempts (section 5 and the failure notes on the phase
paths). The quadrature-trim mode, whose rows are locked and not built yet,
is the specification's next step. signoff/phase_gen.toml ends SIGNOFF PASS
and signoff/pll.toml SIGNOFF OPEN.

Four planted faults run with every sign-off of signoff/pll.toml and one with
signoff/phase_gen.toml, each a copy of the project with a deliberate slip:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - circuit_row_pump_follower
     - the pump's n-side follower input with drain and gate swapped, which
       sinks 55 uA from vctrl
     - row ref_spur at ss (blocks bench, schematic pump), -18.8 dBc
   * - circuit_buffer_bias_mirror
     - the buffers' bias mirror output at half its width
     - the operating-point test, bias currents at tt, ss and ff
   * - logic_whole_count_high
     - the controller accepts a whole-cycle count of 258 in LOCKED
     - row logic_bench
   * - logic_watchdog_pump
     - the reference watchdog's pump gate left out, so the pump runs
       through a reference outage
     - row logic_bench
   * - layout_dummy_load_open
     - the dummy taps' gate loads left unconnected in the layout
     - LVS of the phase generator

signoff/pending lists the open rows and the budgets of the plan that the
design still misses, each with its reason and best figure: the sine-driven
reference edges, the VCO tail current at ss and power at ff, band 15's
tuning at ff_hot_low and tt_wcs_low, the bank switch and varactor stress,
KVCO at the top ss and tt_wcs_low channels, the capacitance on vctrl, the
pump's returning charge, the top-level operating point at ss_cold_high, the
window threshold and divider drive at ss_hot_high, the pump's jitter share, the
divider latches' share of quadrature, the loop bench's charge check at
ff, and the trim mode with its rows. A release run of signoff/phase_gen.toml (``signoff run signoff/phase_gen.toml
--release`` on a clean clone of commit 9d8cb62, whose phase generator circuits and layout are
those of this datasheet) ends SIGNOFF PASS. No release run of signoff/pll.toml was made,
because it takes as long as CI. By signoff's rules a pending row stands at a
release only where the limits record its out-of-reach attempts, and the
locked quadrature row has no such record, so that row stands between the IP
and a release.
