# selvedge-clock

selvedge-clock is a 4.8 GHz integer-N charge-pump PLL in IHP SG13G2 (1.2 V
CMOS). It multiplies a 147.5 to 153.75 MHz reference by 32 and hands a 9.6 Gb/s
quarter-rate serializer four 2.4 GHz phases (clk_0, clk_90, clk_180, clk_270).
The analog blocks are hand-written SPICE subcircuits on the kit's sg13_lv
devices, rppd resistors and cap_cmim capacitors. The phase generator (CML
divider, two differential phase paths, tap and dummies) is drawn by a klayout.db script, and
every bench simulates its extracted netlist. The 2 nH coil is the
specification's pi model of Q 11 with estimated values, not a drawn inductor.
A SystemVerilog controller clocked by the reference starts the macro,
searches the band and watches lock, and a watchdog clocked by div_out holds
the loop when the reference stops. It goes through the kit's stock OpenROAD
flow, and the macro's top level (rtl/selvedge_clock.sv) places it beside the
analog core (circuits/pll.sp).

```
 ref_in -> [ref_buffer] -> [pfd] --up/dn--> [charge_pump] --> [loop_filter] --vctrl--> [vco] --4.8 GHz-->
                |            |  `-> [window_detector] -> flag --.        ^ hold      band[3:0] ^       |
                |            ^                                    |        |                   |       |
                |            `--- div_out <- [tspc_div2 x4] <- tap <- [phase_gen: cml_div2, phase_path x2, taps] <-'
                |                   |                                   `-> clk_0, clk_90, clk_180, clk_270
                `-> clk_ref --> [pll_controller] <- flag, div_out, rst_n, reg_addr, reg_wdata, reg_we
                                  |-> en, pump_en, hold, band[3:0]
                                  `-> reg_rdata, locked, lock_lost, cal_fail
 ibias -> [bias_gen] -> i_cp, i_vco (via vco_bias), i_div, i_buf
```

## Results

Every figure below comes from one run of `make signoff` (the sign-off runs of
signoff/phase_gen.toml and signoff/pll.toml) in CI on a clean clone of
commit 4425286, run on eight cores (`bash .ci/run` with an empty HOME). The
phase generator (divider, phase paths, tap and dummies) is drawn, and every
transistor bench simulates its extracted netlist (C only); the other blocks
are simulated from their schematics. The source column says
what each figure was computed on: the schematic (transistors in ngspice),
the Verilog-A VCO and dividers around transistor PFD, pump and filter, the
fitted model (the linear loop model and the real-number SystemVerilog
models, fitted at the corner from that corner's block simulations), the
noise estimate (impulse sensitivity functions and device noise from
transistor runs, through the fitted loop), the logic in Icarus, or the
controller's routed layout. The slow corner is ss at 1.14 V and 105 C with
wcs passives, the fast corner ff at 1.26 V and -40 C with bcs passives.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| vco_range_low: lowest frequency of band 15 in the window | at most 4.72 GHz | 4.460 | 4.455 | 4.446 | schematic, phase generator extracted |
| vco_range_high: highest frequency of band 0 in the window | at least 4.92 GHz | 5.210 | 5.281 | 5.095 | schematic, phase generator extracted |
| band_overlap: least overlap of adjacent bands | at least 25 % | 64.2 | 58.7 | 68.8 | schematic, phase generator extracted |
| divider_headroom: least margin of a divider stage | at least 10 % | 70.3 | 23.4 | 112.5 | schematic, phase generator extracted |
| bandwidth_low, bandwidth_high: unity-gain frequency over the channels | 2.5 to 6 MHz | 3.83 to 4.41 | 4.25 to 5.03 | 3.38 to 3.77 | model |
| phase_margin: least over the channels | at least 55 deg | 59.9 | 56.7 | 60.3 | model |
| lock_time: reset to locked, worst of 147.5, 150.625 and 153.75 MHz | at most 15 us | 11.32 | 10.94 | 11.34 | model |
| search_window: least vctrl margin after the search | at least 0 V | 0.178 | 0.145 | 0.206 | model |
| ref_spur (slow corner only) | at most -42 dBc | | -81.8 | | model from schematic ripple |
| jitter: I clock, 10 kHz to 75 MHz (typical only) | at most 1.5 ps rms | 0.734 | | | estimate, phase generator extracted |
| quadrature, quadrature_corners: worst of the mismatch samples (30 at tt, 10 at ss and ff) | at most 3 deg | 4.18 (missed) | 4.19 (missed) | 2.86 | phase generator extracted |
| power: whole IP in lock, phase paths included (typical only) | at most 36 mW | 11.11 | | | schematic, phase generator extracted |
| lock_typical_start, lock_transistor_corners_start: error at the first counted edge | at least 0.6 ns | 0.778 | 0.802 | 0.755 | schematic, phase generator extracted |
| lock_typical_flags, lock_transistor_corners_flags: flags in the last 16 of 40 cycles | 0 | 0 | 0 | 0 | schematic, phase generator extracted |
| lock_typical_error, lock_transistor_corners_error: mean error, last 4 of 40 cycles | at most 100 ps | 54.1 | 6.83 | 69.1 | schematic, phase generator extracted |
| lock_corners_start: settling run's first error | at least 0.6 ns | 0.734 | 0.701 | 0.773 | Verilog-A |
| lock_corners_flags: flags in the last 64 cycles | 0 | 0 | 0 | 0 | Verilog-A |
| lock_corners_error: mean error, last 16 cycles | at most 100 ps | 7.04 | 7.05 | 8.67 | Verilog-A |
| lock_corners_count: cycles without exactly 32 VCO periods, 10 in lock | 0 | 0 | 0 | 0 | schematic, phase generator extracted |
| lock_corners_sign: correction of the wrong sign | 0 | 0 | 0 | 0 | schematic, phase generator extracted |
| model_agreement: model against transistors on a 0.6 ns step | at most 20 % of step | 10.73 | 8.66 | 17.41 | model and schematic, phase generator extracted |
| duty_corners_low, duty_corners_high: every phase, both ends of the range, matched | 47 to 53 % | 50.09 to 50.12 | 49.88 to 49.95 | 49.91 to 50.01 | phase generator extracted |
| duty_low, duty_high, duty_samples_corners_low, duty_samples_corners_high: every phase, both ends, worst of the mismatch samples | 47 to 53 % | 49.64 to 50.52 | 49.49 to 50.21 | 49.69 to 50.22 | phase generator extracted |
| quadrature_matched (signoff/phase_gen.toml): the layout's own error, matched | at most 0.5 deg | 0.476 | 0.454 | 0.326 | phase generator extracted |
| logic_bench: failed checks of 191 cases | 0 | 0 | | | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | | | logic |
| logic_routed: detailed route violations of the controller | 0 | 0 | | | routed layout |
| logic_setup, logic_hold: worst slack over the slow and fast Liberty, 5 % derate | at least 0 ns | 0.607, 0.064 | | | routed layout |

The flow bench also times the routed controller with div_out in phase with
clk_ref, as lock places them. There the activity monitor's capture keeps
2.680 ns of setup and 3.167 ns of hold slack at the worse corner.

The transistor runs do not show acquisition. Each settles from a band and
vctrl that the bench finds at its own corner (the controller's search on the
VCO testbench, then the whole loop held at vdd/2 with the pump off and a
slope from a second loop run or, in the lock bench, from the VCO testbench),
after a phase step with div leading. Frequency acquisition from reset, the
band search, loss of lock and failed calibration are shown by the controller
on the fitted real-number models.

The quadrature rows are missed: over 30 mismatch samples at tt the worst
error is 4.18 deg against 3 deg (3 samples above 3 deg), and over 10 samples
at ss 4.19 deg (3 above), while the 10 samples at ff stay within 2.86 deg.
Each phase path's first stage is biased through 20 kOhm from the clock it
makes, which holds the duty cycle within 49.49 to 50.52 % on every sample and
corner. What remains is skew, the common delay of each path, from the
chains, the divider and the CML buffer (notes on differential phase paths
and quadrature and on duty loops on the phase paths). The jitter is an
estimate, because ngspice devices are silent in transient: the VCO's node
sensitivities come from charge kicks and each device's noise from .noise at
frozen points over one cycle, and each edge from the reference pin to the
pump is frozen at its crossing. The reference buffer (36 % of the variance),
the pump (25 %) and the PFD (17 %) dominate.
signoff/phase_gen.toml, which judges the drawn cell alone (DRC, LVS and its
matched quadrature error), ends SIGNOFF PASS, and signoff/pll.toml ends
SIGNOFF OPEN with the quadrature rows open. The budgets of the plan that the
design still misses are in signoff/pending, which `make test` prints before
the sign-off runs, each with its reason. doc/datasheet.rst has the figures
of every block, the noise by source, the controller's flow run, the
crossings and the run time.

![Lock transient](plots/lock_transient.png)

![Phase noise by source](plots/phase_noise.png)

![VCO tuning curves](plots/vco_tuning.png)

![Phase generator layout](plots/phase_gen_layout.png)

The lock transient is the tt record of the CI run on commit 4425286,
drawn by scripts/plot_lock.py, and the phase noise by source comes from the
noise bench of the same run, drawn by scripts/plot_noise.py; each prints the
configuration, bench, corner and commit of its run under the plot. The tuning curves
come from `make vco-sweep` at tt, ss and ff on the schematic of commit
12ada68, with the drawn divider alone loading the VCO, drawn by
scripts/plot_vco.py. The layout plot is drawn from
build/gds/phase_gen.gds by scripts/plot_layout.py. `make plots` redraws all
four from a sign-off run's records and the sweeps.

## Set-up and use

On a fresh machine of this project's kind (Debian with ngspice 45, Icarus
Verilog, OpenVAF, Yosys, KLayout, Magic, Netgen and OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME`, Python
3.11 and `signoff` on the path), two commands do all the set-up and the work:

```
make lock      # the main job: the whole-PLL lock transient at tt, figures and cycles.csv in build/lock-tt
make test      # unit tests, then the sign-off runs of signoff/phase_gen.toml and signoff/pll.toml
```

Each creates its Python environment in build/venv from requirements.txt on
first use. CI runs `bash .ci/run`, which installs the Debian packages it
needs (Icarus Verilog where it is missing) and then runs `make test`. It
prints the wall time of every bench and corner of the sign-off run.

The project needs the `signoff` command, which judges every row of the
specification over the three corners and runs the planted faults. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows stay on
the open list the verdict is SIGNOFF OPEN.

Other targets:

| target | what it runs |
|---|---|
| `make blocks CORNER=ss` | the blocks bench at one corner: every block, the fits, the loop model and the search |
| `make outage CORNER=ss` | the lock bench with its reference outage at one corner, which sign-off runs at tt alone |
| `make loop CORNER=ss` | the loop bench at one corner: the Verilog-A settling runs and the 18-cycle transistor step |
| `make logic` | the controller's Icarus bench around the models of tt, ss, ff and the two ss crossings with bcs passives at 1.26 V |
| `make fits` | the committed parameter files models/fitted/NAME.toml of the three corners and the two ss crossings |
| `make vco-sweep CORNER=ss`, `make vco-crossings` | every band every 0.05 V at a corner, or at the five crossings |
| `make vco-step CORNER=ss` | the VCO's frequency lag after a 50 mV step of vctrl at one corner, against a run with vctrl held (`PARAMS="vstep=-0.05 tstop=100n"` sets the step and the run length) |
| `make bench B=vco CORNER=ss` | one block testbench at one corner (`PARAMS="name=value ..."` sets its parameters) |
| `make op` | the bias currents of the whole PLL |
| `make layout` | the phase generator's GDS in build/gds from layout/phase_gen.py |
| `make phases CORNER=ss` | the phases bench on the schematic at one corner: quadrature, duty and power of the four clocks |
| `make bench B=buffers CORNER=ss_cold_high` | the phase generator behind a sine source, at a corner or crossing |
| `make noise CORNER=tt` | the noise bench: VCO sensitivities and device noise, the budget, jitter by source |
| `make flow` | the controller through the stock OpenROAD flow, routed and timed at the slow and fast corners |
| `make crossings` | each block's shortest bench at the five crossings, judged against the plan's block budgets |
| `make plots` | the four plots above |

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, phase_gen.sp (the drawn cell), and pll.sp, the top level with estimated wire loads |
| layout/ | klayout.db scripts of the divider, buffer, tap and phase generator cells |
| rtl/ | the controller in SystemVerilog, and the macro's top level with the analog core as a black box |
| flow/ | the OpenROAD flow's settings, constraints and timing scripts for the controller |
| benches/ | ngspice testbenches of the blocks, the lock, loop, blocks, phases and noise benches, the logic bench and the flow bench |
| models/ | fitted parameter files, real-number SystemVerilog models, the Verilog-A VCO and divider, and the behavioural blocks of the bring-up |
| selvedge/ | measurement code of the benches, the fits, the loop model, the noise budget and the operating-point search |
| scripts/ | fits, sweeps, the crossings run, plots, the bench runner and the logic bench's recorded runs |
| signoff/ | the sign-off configurations of the PLL and the drawn phase generator, the specification's limits and the open items |
| doc/ | datasheet, design review table, bring-up notes and the design failures met (doc/failures/) |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
