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
       CORNER.boundary.bandNN.minus1mhz and .plus1mhz at every band boundary
       inside the reference range, and CORNER.reference_end at 147.5 and
       153.75 MHz, with the tt, ss and ff models.
     - yes
   * - 2
     - Both div_out counters shared one window synchroniser, so the count was
       always even and its step 18.8 MHz. In LOCKED a one-cycle slip read as
       "off by two" and reopened the loop under a running serializer.
     - high
     - A window synchroniser for each edge, the enable launched on the falling
       reference edge, and LOCKED compares whole-cycle counts (254 or less,
       258 or more).
     - Logic bench: CORNER.odd_counts.bandNN, a 1 MHz sweep over +-10 MHz
       about a band boundary that must give odd and even counts on both sides
       of the target, and aperture_sweep, a locked div_out swept over one
       period in 50 ps steps with a random aperture (seed 1) that must give
       no lock_lost over 1000 windows.
     - yes
   * - 3
     - At ss from 152.5 MHz, only band 0 reaches 4.92 GHz, the search ends at
       code 0 having counted only code 1, and every such channel raised
       cal_fail (ff at 147.5 MHz mirrors it at code 15).
     - medium
     - Count code 0 when the search ends there uncounted, and raise cal_fail
       only for a miss of more than 4 counts (37.5 MHz).
     - Logic bench cases ss.band0_top_4g85.153.75mhz (the ss model with band
       0 topping out at 4.85 GHz) and ff.band15_bottom_4g79.147.50mhz (the ff
       model with band 15 bottoming out at 4.79 GHz), which must end in
       FAILED with cal_fail, and CORNER.lock at both reference ends.
     - yes
   * - 4
     - A MOS varactor's large-signal KVCO spans 2.65:1 over its range, against
       a 2.4:1 allowance for KVCO, R and Icp together. At ss a 62 MHz/V point
       gives a 1.68 MHz bandwidth.
     - high
     - Varactor slices biased at staggered levels, holding KVCO at the settled
       point to 160 to 250 MHz/V.
     - Blocks bench: the VCO fit of every band at each corner gives the
       large-signal KVCO at the settled point of every channel, which feeds
       the rows bandwidth_low, bandwidth_high and phase_margin.
     - yes
   * - 5
     - About 250 fF of varactor and drain capacitance on vctrl was left out of
       C2, so C1/C2 fell from 24 to 15 and the ss phase margin to 52.3 deg.
     - medium
     - C2 is budgeted as the total capacitance on vctrl, 0.54 pF, and the
       drawn capacitor is the rest.
     - Blocks bench: vctrl capacitance on the running VCO (C = I dt/dV) at
       the operating band, at 0.3 V, the operating level and vdd - 0.3 V, at
       each corner, into the loop model. It measures 0.56 to 0.59 pF at the
       operating level against the 0.54 pF budget; the loop rows use the
       measured value.
     - yes, at the operating band only
   * - 6
     - One 50 uA input fed three blocks that each mirrored all of it, so each
       got 17 uA: Icp 83 uA and a 1.2 to 1.7 MHz crossover. Each block bench
       passed on its own 50 uA source.
     - high
     - bias_gen mirrors the one input into a current for each consumer, and
       the block benches are fed from its outputs.
     - Top-level operating point (benches/op.sp) printing the pump, VCO tail,
       divider and buffer currents, judged by tests/test_operating_point.py
       at tt, ss and ff against windows of +-20 %.
     - yes
   * - 7
     - With Icp R of 4 V a large start error drives vctrl to a rail. At the ss
       top channel the first TSPC stage then sees 2.48 to 2.53 GHz against a
       2.4 GHz budget and drops edges, and no rule in ACQUIRE ends the wait.
     - high
     - Every divider stage divides the highest frequency it can receive, vctrl
       at either rail, with 10 % to spare, and watchdogs end every wait.
     - Row divider_headroom (blocks bench: each TSPC stage's highest input
       found by bisection at each corner against the highest VCO frequency
       with vctrl at either rail), and logic cases tt.div_stuck_from_reset,
       tt.div_stops_in_lock, tt.override_unreachable and tt.acquire_timeout.
     - yes
   * - 8
     - Loop rows counted bad cycles, so a run with no divided edge printed
       zero errors, and a run that started settled passed the corner rows.
     - medium
     - A measurement that sees fewer edges than expected fails, the sign check
       runs with div lagging and then leading, and the start error has its
       row.
     - Lock bench: tests/test_lock_measure.py (stuck div_out, a missing edge,
       a short run, swapped sign and edges), and the row lock_typical_start.
       Loop bench: tests/test_loop_measure.py (stuck and missing VCO and
       divided edges, a runt edge, a short run, swapped UP and DN, too few
       judged cycles), and the rows lock_corners_count and lock_corners_sign.
     - yes
   * - 9
     - The full blocks sweep plus a 90-cycle transistor step at ss came to an
       estimated 18 to 35 minutes a corner on CI's critical path.
     - low
     - The loop bench characterises only what the models need, one 40-cycle
       transistor run carries the in-lock cycles and the step, and the long
       step is a make target.
     - Wall time of each bench and corner in the CI log, and the CPU ledger
       of the datasheet.
     - yes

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
     - signoff/phase_gen.toml (DRC, LVS and row quadrature_matched at every
       corner on the extracted cell, planted open gate load caught by LVS),
       and the phases, lock, loop and blocks benches of signoff/pll.toml on
       the extracted phase generator. Row quadrature is judged there and is
       missed (finding 19).
     - yes
   * - 11
     - model_agreement could compare the transistors with the Python model
       while the SystemVerilog loop that decides lock time, loss of lock and
       the controller's bench has half of C1 or twice the pump current.
     - medium
     - model_agreement runs the fitted real-number SystemVerilog loop on the
       same phase step as the transistors at each corner. Where the Python
       model is compared too, the worse error is reported.
     - Loop bench, row model_agreement at tt, ss and ff: the fitted
       SystemVerilog loop (models/systemverilog) in Icarus on the
       transistors' 0.6 ns reference step and on the Verilog-A settling run,
       the worse error reported.
     - yes
   * - 12
     - The register port was timed to clk_ref, which was no macro port. A
       host that launches from ref_in can change data within the internal
       clock delay and write a wrong band override.
     - medium
     - clk_ref is a port of the analog top level (circuits/pll.sp), and the
       macro's top (rtl/selvedge_clock.sv) places the controller on it.
       Register setup 2.0 ns, hold 0.5 ns and output delay 2.5 ns against
       clk_ref are the flow's I/O constraints.
     - Flow bench (flow/constraint.sdc), rows logic_setup and logic_hold:
       register port slack 0.806 ns setup and 0.133 ns hold at the worst
       corner.
     - yes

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

4 Review of the first loop and of the plan for the corners
==========================================================

The first loop (every block on transistors, locked at tt) was read as a
designer reads netlists and waveforms, and its measurement code was tried
with synthetic waveforms. The plan for the controller, the fitted models and
the corners was then read by a reviewer with no part in it. L1 to L6 are the
first loop's findings, P1 to P5 the plan's. Each row names the test or run
that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - L1
     - A dead window detector passed the flag row: a synthetic run from a
       0.73 ns start with flag held low printed 0 flagged cycles.
     - high
     - The lock measurement fails when flag disagrees with the measured error
       outside a guard band: a flag for every cycle above 0.65 ns, none below
       0.4 ns.
     - tests/test_lock_measure.py: test_dead_detector_fails,
       test_detector_stuck_high_fails, test_one_missed_flag_fails,
       test_flag_inside_the_guard_band_is_either. The loop bench applies the
       same check to its settling runs.
     - yes
   * - L2
     - The start figure accepted a run that started settled: -0.78 ns and then
       -0.18 ns reported a 0.78 ns start.
     - medium
     - The signed start must have the sign the bench sets up (div leading),
       and the second cycle must keep it.
     - test_lagging_start_fails, test_second_cycle_of_the_other_sign_fails,
       test_run_that_started_settled_fails,
       test_leading_start_that_decays_passes.
     - yes
   * - L3
     - Extra divided edges were never rejected: div_out at twice the rate, or
       a runt edge each cycle, printed good figures.
     - medium
     - Exactly one divided rising edge between consecutive counted reference
       edges.
     - test_double_rate_div_fails, test_runt_edge_each_cycle_fails,
       test_missing_div_edge_fails.
     - yes
   * - L4
     - Figures and the plot could not be traced to a run: the README's lock
       plot was drawn from ``make lock``, cycles.csv recorded no corner,
       commit or sources, and ``--param`` was applied under signoff.
     - medium
     - cycles.csv records its corner, commit and each cell's source hash; the
       bench copies the circuits into its run folder and reads only those;
       ``--param`` and ``--behavioural`` are refused under signoff; the plot
       names its run, and every figure in the README and datasheet names its
       run and whether it is from the model or the schematic.
     - test_bring_up_options_refused_under_signoff,
       test_run_reads_its_own_copies_and_records_them,
       tests/test_plots.py: test_lock_plot_reads_its_run_from_the_record,
       test_lock_plot_of_a_record_without_a_plain_run_fails.
     - yes
   * - L5
     - The README claimed more than was run: every block on kit devices (the
       coil is the specification's pi model) and "locks" (the run settles
       from a preset band and vctrl after a phase step).
     - low
     - The README says both plainly: the coil is the specification's pi model
       with estimated values, and the transistor runs settle from a band and
       vctrl found at their corner after a phase step; frequency acquisition
       is shown by the controller on the fitted models.
     - README, read in full for this table.
     - yes
   * - L6
     - The VCO's top end had 0.1 % to spare at one crossing: band 0 at
       vctrl 0.9 V reached 4.924 GHz with ff devices at 105 C, 1.14 V and wcs
       passives.
     - medium
     - The bank was widened by 1.22 times and the fixed capacitance cut (P4).
     - ``make crossings`` and ``make vco-crossings`` (ff_hot_low,
       ss_cold_high, tt_wcs_low, tt_bcs_high), outside CI: band 0 reaches
       5.048 GHz or more at every crossing. Rows vco_range_low,
       vco_range_high and band_overlap at every corner.
     - yes
   * - P1
     - Two 40-cycle transistor runs at every corner overran the CI budget.
     - medium
     - The loop bench's transistor run is 18 cycles (ten in lock and a step);
       a CPU ledger per bench and corner, checked for 2 cores; ``minutes``
       set from times measured with every core busy.
     - The ledger in the datasheet and each bench's wall time in the CI log.
     - yes
   * - P2
     - ss and ff started from the tt preset: at ff the pre-run found no edge
       pair and the bench failed.
     - high
     - Each transistor bench finds its own band (the controller's search on
       benches/vco.sp) and vctrl (the whole loop held at two levels with the
       pump off) at its corner, and the SystemVerilog loop starts from the
       transistor run's measured frequency and vctrl.
     - tests/test_operating_point_search.py, and the lock and loop benches at
       ss and ff in the sign-off run.
     - yes
   * - P3
     - Model agreement was tested only where the loop is linear; the pump
       model clipped vctrl and put about three times the charge of the
       circuit on C1 after the search.
     - high
     - The pump model carries its fitted current against output voltage and
       the idle side's collapse and recovery, with no clip; agreement is also
       judged from a 3 ns start against the Verilog-A settling run, and the
       worse error is reported.
     - tests/test_rnm.py (test_one_sided_pulse_follows_compliance_and_collapse,
       test_pump_outside_its_tables_fires), and row model_agreement at every
       corner.
     - yes
   * - P4
     - Re-centring the bank could not clear both ends.
     - high
     - The bank was widened; the search residual, the sweep and the cal_fail
       bracket were recomputed before the logic bench's boundary cases.
     - Rows vco_range_*, band_overlap, search_window; the logic bench's
       boundary cases and its cal_fail_bracket case.
     - yes
   * - P5
     - The sign check failed a correct loop at ff, where the step response
       crosses zero near cycle 11.
     - medium
     - Sign is judged only in cycles whose error exceeds a guard (the larger
       of 50 ps and several times the measured pump offset), with a least
       count each way, and the lead step comes after five cycles.
     - Row lock_corners_sign at every corner; tests/test_loop_measure.py
       (test_guard_is_the_larger_of_floor_and_offset,
       test_too_few_judged_cycles_fail, test_worst_in_both_orders).
     - yes

5 Findings of the corner work
=============================

Building the benches at ss and ff showed the cases below. Each block failure
has its note in doc/failures/.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - 14
     - The pump's complement rule held on one PFD edge only: dn rose 3.5 ps
       (tt) and 9 ps (ss) after dnb fell, and up fell 14.8 ps after upb rose.
     - medium
     - Drivers skewed to make before they break on all four edges.
     - PFD bench (``make bench B=pfd``) at tt, ss and ff: every gap at least
       7.5 ps (note pfd-complement-gap).
     - yes
   * - 15
     - The plan's 150 to 250 ps reset-width budget did not say which pulse it
       applies to; with the inputs skewed, the wider pulse grows by the skew.
     - low
     - The budget is read as the narrower pulse at zero skew, the PFD's
       minimum pulse; 207 ps (tt), 185 ps (ss), 195 ps (ff).
     - PFD bench at tt, ss and ff (note pfd-reset-spread).
     - yes
   * - 16
     - The window detector's compare register was clocked only as wide as the
       UP and DN overlap, so at ss the first cycles of settling (overlap 96 to
       150 ps) were not flagged, and a stale first edge later was.
     - high
     - A latch holds the last edge until the first delay cell rearms it.
     - Window bench's driven narrow-overlap pairs and settling sequences
       (guard_flag_errors), and the loop bench's settling run at ss (notes
       window_detector-narrow-overlap, loop-window-detector-ss).
     - yes
   * - 17
     - The VCO lagged a change of vctrl: 75 to 88 % of a step reached the
       frequency at once and the rest over 16 to 32 ns, through the 31 kOhm
       bias of the varactor gates and the tail's gate filter, and the fitted
       models, which follow vctrl at once, were 23 % off the transistors at
       ff.
     - medium
     - Varactor gate resistors of 4 and 10 kOhm on a stiffer bias string, a
       tail capacitor and a lower gate-filter resistor: the rest now settles
       in 2.8 to 5.1 ns, and model_agreement at ff is 15.3 %.
     - The VCO's tuning-step bench (``make vco-step``), row model_agreement
       at ff (note loop-model-agreement-ff).
     - yes

6 Findings of the drawn phase generator
=======================================

Drawing the divider, buffers and taps as one cell and measuring them behind
the transistor VCO showed the cases below. Each has its note in
doc/failures/.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - 18
     - The buffer's duty cycle was about 60 % at ss. The self-biased inverter
       passed a 0.47 V swing at 51 %, and the stage after it, fed that partial
       swing, pulled down fully but up only to 0.86 V.
     - high
     - Coupling from prep and four inversions, the first of them sized to
       bring the swing to full before the driver. Every phase holds 49.8 to
       51.6 % at the three corners and four crossings, from 4.5 to 5.4 GHz.
     - Rows duty_corners_low and duty_corners_high (phases bench, every
       corner); buffer bench at the crossings (note cml2cmos-slow-corner).
     - yes
   * - 19
     - With the kit's mismatch models each buffer's delay spreads by 2.8 deg
       sigma, mostly threshold offsets read on slow partial-swing edges, so
       the worst of 30 samples reaches about 6 deg against 3 deg. The plan's
       1.0 deg share for the buffers assumed the AC coupling removes their
       offset, which it does only for the pre-stage's DC offset.
     - high
     - Not fixed. Ten buffer variants were run (best worst-of-30 6.21 deg). A
       cross-coupled pseudo-differential converter or a per-phase trim is
       needed; the row stays open with its best figure.
     - Row quadrature (phases bench, 30 samples, extracted cell); note
       cml2cmos-mismatch.
     - yes
   * - 20
     - The drawn links between the divider's latches coupled I to Q outputs,
       0.23 deg of matched quadrature error in the divider alone.
     - medium
     - vss shields around each riser and trimmed stubs on the I links: 0.04
       deg.
     - Row quadrature_matched (signoff/phase_gen.toml); note
       cml_div2-link-balance.
     - yes
   * - 21
     - The buffers' shared bias line ran beside one complement-output trunk
       and picked up 0.55 fF more from in than from ip, 0.93 deg of matched
       quadrature error at tt in the first complete layout.
     - medium
     - The line runs behind a vss shield with a matching guard on the other
       trunk, and on Metal2 under the divider.
     - Row quadrature_matched at every corner; note phase_gen-bias-coupling.
     - yes

7 Findings of the noise, flow and crossing runs
===============================================

The noise bench, the controller's flow run and the block benches at the
crossings showed the cases below. Those with a design failure have their
note in doc/failures/.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - 22
     - The noise budget took the bias filter's noise at the tail gate as flat
       above its 1.17 MHz pole, where the loop no longer suppresses VCO
       noise. The bias source read 33 % of the jitter variance.
     - medium
     - The bias data carries the pole measured in the same .noise run, and
       the budget rolls the noise off above it: 7.3 % of 0.445 ps.
     - Noise bench at tt (row jitter); budget test of a doubled pole; note
       noise-bias-pole.
     - yes
   * - 23
     - The VCO's frequency moves by about 150 MHz per mA of tail current, so
       the bias filter sets its close-in noise: -101.8 dBc/Hz at 1 MHz and a
       figure of merit of 171.0 dB, against 191.6 dB for the reference
       chapter's course VCO. At ff the tail-gate gain is 3.4 times that at tt.
     - low
     - Not changed. The loop suppresses it inside 4 MHz, and the VCO core
       and bias come to 11 % of the jitter variance at tt. A larger filter
       capacitor or resistor would lower it, and the filter's resistor was
       kept low to limit the VCO's tuning lag (note
       loop-model-agreement-ff).
     - Noise bench at tt, figures vco_pn_1mhz_dbc and vco_fom_db; the ISF
       measurement outside sign-off at ss and ff.
     - yes
   * - 24
     - The pump and the filter resistor give 0.37 ps of the I clock's jitter
       against the plan's 0.2 ps share.
     - low
     - Not changed. The jitter row holds at 0.445 ps against 1.5 ps.
     - Noise bench at tt; open item jitter-pump-allocation.
     - yes
   * - 25
     - The top-level operating point has no DC solution at the ss_cold_high
       crossing, because the TSPC stages' dynamic nodes float with the
       divided clocks static. The failure had been put down to the PFD
       bench, which converges there.
     - low
     - None found that is sound (rshunt breaks ff, a nodeset did not help).
       Every block's own bench works at the crossing.
     - ``make crossings``; open item op-crossing-ss-cold; note
       op-crossing-ss-cold.
     - yes
   * - 26
     - The flow's own timing after global routing ended 0.013 ns short of
       setup at the slow corner, while the routed layout met it.
     - low
     - The flow bench times the routed layout, extracted by OpenRCX, one
       Liberty corner at a time with the 5 % derate: 0.394 ns of setup
       slack.
     - Flow bench, rows logic_routed, logic_setup and logic_hold.
     - yes
   * - 27
     - In lock the activity monitor sampled its toggle at the change, and
       alternating resolutions lost lock and set cal_fail.
     - high
     - Toggle launched on div_out's falling edge.
     - Logic bench aperture_hold cases and the flow bench's in-phase timing
       check.
     - yes
   * - 28
     - With ss, bcs and 1.26 V, band 15 ran 4.769 GHz at mid-rail and
       147.5 MHz set cal_fail.
     - high
     - Bank capacitors 10 % longer, fixed capacitor 134 fF.
     - Logic bench lock cases on crossing sets; note
       vco-mid-rail-coverage.
     - yes

8 Review of the corners, the drawn phase generator and the plan for the phase paths
===================================================================================

The landed design was read again as a designer reads netlists and
waveforms, with the VCO and its bias rerun at vctrl 0 V and the controller
run in Icarus around the fitted models. The plan for the phase paths, the
reference watchdog, the CPU budget and the trim mode was then read by a
reviewer with no part in it. R1 to R7 are the landed design's findings, Q1
to Q4 the plan's. A row marked no has its open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - R1
     - With the reference stopped, the pump drives vctrl to 0 V and a
       varactor sees up to 1.49 V from gate to channel for as long as the
       outage lasts, while the controller, clocked by the reference, still
       shows locked.
     - high
     - A reference watchdog clocked by div_out holds the loop, disables the
       pump and reports the outage after 8 divided cycles with no reference
       edge, by the 12th divided cycle after the last one.
     - Logic bench: 24 outage cases (reference stopped high and low in
       START, SEARCH, ACQUIRE and LOCKED, tt, ss and ff models), a short
       outage, a reset with no reference, and the aperture sweep at both
       reference ends with the watchdog's synchronisers in it; planted fault
       logic_watchdog_pump. The lock bench's outage run at tt, ss and ff
       (datasheet, section 8.4).
     - yes
   * - R2
     - The VCO, ISF and bias-noise testbenches feed vco_bias from ideal
       50 uA sources, so the bias mirror's own noise is missing from the
       jitter estimate.
     - medium
     - Feed vco_bias from bias_gen in every bench.
     - benches/vco.sp, benches/vco_step.sp, benches/noise/kick.sp and
       benches/noise/bias.sp feed vco_bias and the CML divider from the
       bias generator; fitted parameters regenerated. The tail-gate noise at
       tt rose by 4.3 dB at 1 MHz, and the noise bench of the sign-off run
       gives the free-running VCO -98.0 dBc/Hz at 1 MHz (-101.8 before).
     - yes
   * - R3
     - The jitter budget has no term for the reference buffer, the PFD
       flip-flops or the TSPC latches, whose jitter reaches the output
       multiplied by 32.
     - medium
     - Frozen-stage runs of those stages, referred through the loop.
     - Noise bench: terms reference_buffer, pfd and tspc_latches, each edge's
       noise kept at its own offsets; known-answer tests of the conversion
       in tests/test_noise.py. In the sign-off run they give 36.6, 17.7 and
       1.3 % of the 0.733 ps total, which still meets the row; the plan's
       share for edges is missed (open item jitter-edge-allocation).
     - yes
   * - R4
     - The window count's two bytes are read separately, so a read that
       straddles an update at 512 returns 767 or 256.
     - medium
     - The low-byte read takes a copy of the whole count, and the high byte
       is served from it.
     - Logic bench case tt.count_tear: the reads straddle an update from 511
       to 512 and from 512 to 511 and return 511 and 512.
     - yes
   * - R5
     - The single-ended phase buffers cannot reach 3 degrees: 6.18 degrees
       worst of 30 samples. The row reads "with no trim", so a per-phase trim
       cannot close it.
     - high
     - Differential I and Q paths with cross-coupled converters. The plan's
       0.26 um timing devices were slower than assumed in this kit and were
       kept only in the first stage (0.2 um).
     - Phases bench on the extracted cell, 30 samples at tt: 4.43 degrees
       worst on the sign-off draw and 3.99 degrees on a second draw (seed 2).
       Delay-sigma table by stage in the datasheet's phase generator
       section. Still missed; open item pll:spec:quadrature and the note on
       differential phase paths and quadrature.
     - no
   * - R6
     - The benches and faults took 273 CPU minutes, about 137 minutes on a
       2-core machine against its 120-minute limit.
     - high
     - The VCO testbench loaded by the drawn divider alone, the blocks
       bench's independent runs two at a time, source stepping at once where
       gmin stepping fails, and the lock bench's search and pre-run cut; the
       cuts and their measured costs are in the datasheet's run-time section.
     - A clean-clone ``.ci/run`` under ``taskset -c 0,1`` on commit fbdd3e6:
       89.2 minutes, 172.7 CPU minutes, recorded in the datasheet's run-time
       section. With the differential phase paths (commit 6aad0b2) the
       benches and faults took 224 CPU minutes and the 2-core run was not
       repeated; open item ci-run-time.
     - yes
   * - R7
     - The lock plot's footer printed the absolute path of the run folder
       that made it.
     - low
     - Records name a sign-off run by its folder under the project, and the
       plots print the configuration, bench, corner and commit. A record
       that names its run by an absolute path is refused.
     - tests/test_plots.py: test_absolute_path_in_a_run_is_refused,
       test_lock_plot_of_a_record_without_a_plain_run_fails,
       test_noise_plot_of_a_record_without_a_plain_run_fails.
     - yes
   * - Q1
     - The differential paths' input pairs may take the divider's headroom at
       ss, where the extracted divider keeps 18.8 % against the 10 % rule.
     - medium
     - Run divider_headroom at ss with the new load on the schematic before
       drawing, and rescale the divider if it fails.
     - Schematic at ss with 2.08 um2 pairs at 0.26 um: 32.8 %. Drawn, the
       extracted divider stopped dividing at 5.3 GHz at ss, and a divider
       rescaled to 600 Ohm loads with a third more current still did, so the
       pair was drawn at 0.13 um: row divider_headroom at ss, 23.4 %
       extracted in the sign-off run.
     - yes
   * - Q2
     - The quadrature budget left out the wiring's systematic error, which
       adds to every sample.
     - medium
     - Phase delay sigma of 0.56 degree in all, with the wiring held to
       0.2 degree.
     - Delay-sigma table by stage in the datasheet's phase generator section
       (divider 0.34, paths 1.04 degree on the schematic) and the extracted
       cell's matched error, at most 0.17 degree. The paths' share is
       missed; open item phase-path-delay-sigma.
     - yes
   * - Q3
     - An XOR detector sees only the I-to-Q skew, not each path's crossing
       offset.
     - low
     - The trim mode measures single steps and trims each path's crossing
       offset too.
     - The trim mode's own rows, when it is built. Open item trim-mode.
     - no
   * - Q4
     - A sum of CPU minutes cannot show the 2-core time: the faults' copies
       and builds, and a long run that starts last, are not halved by two
       cores.
     - medium
     - The 2-core time is measured on a clean clone under
       ``taskset -c 0,1``, within 100 minutes, and the faults' runs are
       counted as they are scheduled.
     - The measured run, 89.2 minutes on commit fbdd3e6, with each bench's
       and fault's wall and CPU time, in the datasheet's run-time section.
     - yes


9 Review of the differential phase paths, the watchdog and the noise sources
=============================================================================

The landed design was read again as a designer reads netlists and
waveforms: the phases bench was run on a new draw at tt, ss and ff, the
sensitivity of each path device was run alone, the controller was run in
Icarus around the fitted models, and a clean clone's CI was timed on two
cores. S1 to S7 are those findings. The revised plan for them and for the
trim mode was read by a reviewer with no part in it, whose findings are T1
to T5. T1, T2, T3 and T5 concern the trim mode and are open with it; T4
shaped the verifying window of S6. A row marked no has its open item in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists
   * - S1
     - Mismatch spreads the phases most at the slow corner, and only tt
       was judged: 8.97 degrees worst of 30 at ss on a new draw, with the
       duty cycle at 46.81 to 53.25 %.
     - high
     - Mismatch samples at ss and ff as well (10 a corner). Each chain's
       input is biased from the clock it makes, which cuts its duty error
       by four to six times, and the stage-1 PMOS is centred on the
       extracted cell.
     - Rows quadrature_corners and duty_samples_corners_low and _high.
       The duty rows are met at ss and ff; quadrature_corners is met at ff
       and missed at ss (datasheet's phase generator section).
     - no
   * - S2
     - The quadrature figure saw rising edges only. The four windows in
       which two adjacent phases are high read 4.99 degrees on the sign-off
       draw where the rising steps read 4.43.
     - high
     - The figure is the worst of the rising steps, the falling steps and
       the four windows, each printed.
     - tests/test_phases_measure.py: one phase's duty off with every
       rising step at 90 degrees fails through the falls and windows, a
       swapped pair fails, and missing, garbled or truncated waveforms
       fail.
     - yes
   * - S3
     - Each output's rise missed its complement's fall by 1.40 degrees rms.
     - medium
     - The miss is printed at every corner and the common miss is centred
       by the stage-1 PMOS, which the output's own bias makes the one
       knob for it. A differential driver was not built: stronger output
       pairs moved the miss but left it corner-dependent.
     - Figures complement_miss_deg and complement_miss_mean_deg of the
       phases bench; the matched cell's worst window is at most 0.49 degree
       at tt, ss and ff (signoff/phase_gen.toml).
     - yes
   * - S4
     - The spread was traced to the first stage on the schematic, which
       draws one length a device.
     - medium
     - The delay-sigma table is made on the extracted cell, threshold
       apart from length and PMOS apart from NMOS (``make delay-sigma``).
       The second stage and the driver lead, and the datasheet's and the
       failure note's account follow the table.
     - The table at tt and ss in the datasheet's phase generator section,
       for the paths before and after the change.
     - yes
   * - S5
     - With div_out dead in ACQUIRE, locked rose for a cycle, or the flag
       froze and the pump ran for 3.33 us.
     - high
     - ACQUIRE tests the div_out watchdog, and a cycle counts toward lock
       only when a divided edge arrived in it.
     - Logic bench: div_out stopped 20, 40 and 60 cycles into ACQUIRE and
       for 2 us there, at the three corners' models; each ends in FAILED
       with cal_fail 20 cycles after the stop and locked never high.
     - yes
   * - S6
     - A reference gap or a double edge in a search window picked a wrong
       band without a status.
     - high
     - A window in which the reference watchdog saw the reference quiet is
       void and counted again, measured to half a divided cycle (note on
       the lost reference edge), and a verifying window counts the chosen
       code again before ACQUIRE.
     - Logic bench: gaps of 1, 3 and 7 periods and a double edge in each
       of the five windows at three corners, each ending on the nearest
       band; 16 random count phases at both reference ends with no
       repeated search; lock_time row with the verifying window.
     - yes
   * - S7
     - CI took 119.0 minutes on two cores, 59 s under its limit.
     - high
     - The filter-resistor fault is replaced by a pump slip judged on
       ref_spur at ss alone, the outage runs at tt in sign-off and at ss
       and ff from ``make outage``, and benches without mismatch merge
       identical parallel fingers.
     - The measured 2-core run in the datasheet's run-time section.
     - yes
   * - T4
     - A 128-cycle verifying window cannot resolve its threshold, so good
       channels would repeat their search.
     - medium
     - A 256-cycle verifying window that repeats the search only on a
       count 2 or more from the search's own or more than 3 from the
       target.
     - Logic bench sweeps at 147.5 and 153.75 MHz with random count
       phases; lock_time row (10.8 us at ss, blocks bench).
     - yes
