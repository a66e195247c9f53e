=====================================
selvedge-clock design review findings
=====================================

1 Findings against the plan
===========================

The plan was broken by reviewers who worked concrete cases through it by
reading and calculation. Each fault they could show is listed below with the
fix taken into the plan and the test or run that must cover it. A test that
does not exist yet has its open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - 1
     - The search kept a bit while the count was above target, so the chosen
       band could sit a full band plus one count above target. At the slow
       corner vctrl then settled near 0.18 V, below the 0.3 V floor, for 10 to
       21 % of channels.
     - high
     - Choose the nearer of the last kept and last rejected codes, count code 0
       when the search ends there uncounted, and hold KVCO to 160 to
       250 MHz/V.
     - Row search_window (blocks bench, every corner), and logic bench cases
       at every band boundary +-1 MHz at both reference ends.
     - no
   * - 2
     - Both div_out counters shared one window synchroniser, so the count was
       always even and its step 18.8 MHz. In LOCKED a one-cycle slip read as
       "off by two" and reopened the loop under a running serializer.
     - high
     - A window synchroniser for each edge, the enable launched on the falling
       reference edge, and LOCKED compares whole-cycle counts (254 or less,
       258 or more).
     - Logic bench: a 1 MHz sweep across a band boundary gives odd counts, and
       a locked div_out swept over one period in 50 ps steps with a random
       aperture gives no lock_lost over 1000 windows.
     - no
   * - 3
     - At ss from 152.5 MHz, only band 0 reaches 4.92 GHz, the search ends at
       code 0 having counted only code 1, and every such channel raised
       cal_fail (ff at 147.5 MHz mirrors it at code 15).
     - medium
     - Count code 0 when the search ends there uncounted, and raise cal_fail
       only for a miss of more than 4 counts (37.5 MHz).
     - Logic bench with the ss model at 153.75 MHz and a model whose band 0
       tops out at 4.85 GHz, and the same at code 15 with the ff model.
     - no
   * - 4
     - A MOS varactor's large-signal KVCO spans 2.65:1 over its range, against
       a 2.4:1 allowance for KVCO, R and Icp together. At ss a 62 MHz/V point
       gives a 1.68 MHz bandwidth.
     - high
     - Varactor slices biased at staggered levels, holding KVCO at the settled
       point to 160 to 250 MHz/V.
     - Blocks bench: large-signal KVCO at the settled point of every channel
       and corner, into the bandwidth and phase-margin rows.
     - no
   * - 5
     - About 250 fF of varactor and drain capacitance on vctrl was left out of
       C2, so C1/C2 fell from 24 to 15 and the ss phase margin to 52.3 deg.
     - medium
     - C2 is budgeted as the total capacitance on vctrl, 0.54 pF, and the
       drawn capacitor is the rest.
     - Blocks bench: vctrl capacitance on the running VCO (C = I dt/dV) per
       band and corner, into the loop model.
     - no
   * - 6
     - One 50 uA input fed three blocks that each mirrored all of it, so each
       got 17 uA: Icp 83 uA and a 1.2 to 1.7 MHz crossover. Each block bench
       passed on its own 50 uA source.
     - high
     - bias_gen mirrors the one input into a current for each consumer, and
       the block benches are fed from its outputs.
     - Top-level operating point (benches/op.sp) printing the pump, VCO tail,
       divider and buffer currents.
     - tt only
   * - 7
     - With Icp R of 4 V a large start error drives vctrl to a rail. At the ss
       top channel the first TSPC stage then sees 2.48 to 2.53 GHz against a
       2.4 GHz budget and drops edges, and no rule in ACQUIRE ends the wait.
     - high
     - Every divider stage divides the highest frequency it can receive, vctrl
       at either rail, with 10 % to spare, and watchdogs end every wait.
     - Row divider_headroom (blocks bench), a TSPC chain bench at ss swept to
       3 GHz, and logic cases with div_out stuck or stopping.
     - no
   * - 8
     - Loop rows counted bad cycles, so a run with no divided edge printed
       zero errors, and a run that started settled passed the corner rows.
     - medium
     - A measurement that sees fewer edges than expected fails, the sign check
       runs with div lagging and then leading, and the start error has its
       row.
     - Lock bench: tests/test_lock_measure.py (stuck div_out, a missing edge,
       a short run, swapped sign and edges), and the row lock_typical_start.
       The loop bench's own tests come with that bench.
     - lock only
   * - 9
     - The full blocks sweep plus a 90-cycle transistor step at ss came to an
       estimated 18 to 35 minutes a corner on CI's critical path.
     - low
     - The loop bench characterises only what the models need, one 40-cycle
       transistor run carries the in-lock cycles and the step, and the long
       step is a make target.
     - Wall time of each bench in the CI log.
     - lock only

2 Findings of the second review
===============================

A second reading of the plan and the specification found the cases below.
None was simulated, because none of the parts involved is built yet. Each is
kept as a rule for the part it concerns and as an open item.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - 10
     - The plan had no layout, DRC, LVS or extracted run, and the quadrature
       row accepted the schematic. The 0.5 deg left for wiring is 0.58 ps at
       2.4 GHz, about 1.2 fF of I/Q difference on a 500 ohm CML load, so a
       drawn divider with a few fF of asymmetry can miss 3 deg while the row
       passes.
     - high
     - The CML divider and phase buffers get a layout script and a
       configuration of kind analog with DRC and LVS. The phases bench and the
       transistor loop run on the extracted netlist, and the quadrature row
       stays open until then.
     - Configuration of kind analog for the divider and buffers, and the
       phases bench on its extracted netlist.
     - no
   * - 11
     - model_agreement could compare the transistors with the Python model
       while the SystemVerilog loop that decides lock time, loss of lock and
       the controller's bench has half of C1 or twice the pump current.
     - medium
     - model_agreement runs the fitted real-number SystemVerilog loop on the
       same phase step as the transistors at each corner. Where the Python
       model is compared too, the worse error is reported.
     - Loop bench, row model_agreement.
     - no
   * - 12
     - The register port was timed to clk_ref, which was no macro port. A
       host that launches from ref_in can change data within the internal
       clock delay and write a wrong band override.
     - medium
     - clk_ref is a port of the top level (circuits/pll.sp). Register setup,
       hold and output delay are to be specified against it and used as the
       flow's I/O constraints.
     - Flow bench with those I/O constraints, rows logic_setup and
       logic_hold.
     - port only

3 Findings of the loop bring-up
===============================

The loop was first closed with behavioural blocks (models/behavioural/) and
then brought to transistors one block at a time. What that showed about the
plan is listed below. Block failures are in doc/failures/.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - 13
     - With the planned filter (zero at 0.77 MHz, crossover 3.9 MHz), a phase
       step decays through a slow tail. From a 1 ns start the linear model and
       the behavioural loop both leave 95 ps of mean error after 40 cycles at
       200 MHz/V, and 133 ps at 160 MHz/V, against the 100 ps row.
     - medium
     - The lock bench starts about 0.7 ns off at the PFD, above the 0.6 ns
       that its row requires, with vctrl and the C1 plate preset to the
       settled point of the preset band. The transistor pump loses current
       when a larger start drives vctrl out of the window, which lengthens
       the tail (doc/failures/lock-start-error.rst).
     - Lock bench, rows lock_typical_start and lock_typical_error.
     - yes
