# selvedge-clock

selvedge-clock is a 4.8 GHz integer-N charge-pump PLL in IHP SG13G2 (1.2 V
CMOS). It multiplies a 147.5 to 153.75 MHz reference by 32 and hands a 9.6 Gb/s
quarter-rate serializer four 2.4 GHz phases (clk_0, clk_90, clk_180, clk_270).
The analog blocks are hand-written SPICE subcircuits on the kit's sg13_lv
devices, rppd resistors and cap_cmim capacitors. The 2 nH coil is the
specification's pi model of Q 11 with estimated values, not a drawn inductor.
A SystemVerilog controller clocked by the reference starts the macro,
searches the band and watches lock.

```
 ref_in -> [ref_buffer] -> [pfd] --up/dn--> [charge_pump] --> [loop_filter] --vctrl--> [vco] --4.8 GHz-->
                |            |  `-> [window_detector] -> flag --.        ^ hold      band[3:0] ^       |
                |            ^                                    |        |                   |       |
                |            `--- div_out <- [tspc_div2 x4] <- [phase_tap] <- [cml2cmos x4] <- [cml_div2] <-'
                |                   |                                   `-> clk_0, clk_90, clk_180, clk_270
                `-> clk_ref --> [pll_controller] <- flag, div_out
                                  |-> en, pump_en, hold, band[3:0]
                                  `-> registers, locked, lock_lost, cal_fail
 ibias -> [bias_gen] -> i_cp, i_vco (via vco_bias), i_div, i_buf
```

## Results

Every figure below comes from one run of `signoff run signoff/pll.toml` on
commit b787b71, with the working tree differing from it in documentation
only. No block is drawn yet, so no figure comes from an extracted layout.
The source column says what each figure was computed on: the schematic
(transistors in ngspice), the Verilog-A VCO and dividers around transistor
PFD, pump and filter, the fitted model (the linear loop model and the
real-number SystemVerilog models, fitted at the corner from that corner's
block simulations), or the logic in Icarus. The slow corner is ss at 1.14 V
and 105 C with wcs passives, the fast corner ff at 1.26 V and -40 C with bcs
passives.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| vco_range_low: lowest frequency of band 15 in the window | at most 4.72 GHz | 4.539 | 4.541 | 4.519 | schematic |
| vco_range_high: highest frequency of band 0 in the window | at least 4.92 GHz | 5.256 | 5.333 | 5.139 | schematic |
| band_overlap: least overlap of adjacent bands | at least 25 % | 67.5 | 62.4 | 71.6 | schematic |
| divider_headroom: least margin of a divider stage | at least 10 % | 117 | 51.6 | 150 | schematic |
| bandwidth_low, bandwidth_high: unity-gain frequency over the channels | 2.5 to 6 MHz | 3.83 to 4.45 | 4.22 to 5.04 | 3.43 to 3.80 | model |
| phase_margin: least over the channels | at least 55 deg | 59.8 | 56.8 | 60.3 | model |
| lock_time: reset to locked, worst of 147.5, 150.625 and 153.75 MHz | at most 15 us | 9.47 | 9.27 | 9.23 | model |
| search_window: least vctrl margin after the search | at least 0 V | 0.174 | 0.149 | 0.223 | model |
| ref_spur (slow corner only) | at most -42 dBc | | -103.7 | | model from schematic ripple |
| power: whole IP in lock, buffers included (typical only) | at most 36 mW | 8.85 | | | schematic |
| lock_typical_start, lock_transistor_corners_start: error at the first counted edge | at least 0.6 ns | 0.730 | 0.747 | 0.711 | schematic |
| lock_typical_flags, lock_transistor_corners_flags: flags in the last 16 of 40 cycles | 0 | 0 | 0 | 0 | schematic |
| lock_typical_error, lock_transistor_corners_error: mean error, last 4 of 40 cycles | at most 100 ps | 47.7 | 7.8 | 68.9 | schematic |
| lock_corners_start: settling run's first error | at least 0.6 ns | 0.720 | 0.676 | 0.758 | Verilog-A |
| lock_corners_flags: flags in the last 64 cycles | 0 | 0 | 0 | 0 | Verilog-A |
| lock_corners_error: mean error, last 16 cycles | at most 100 ps | 5.97 | 5.36 | 8.75 | Verilog-A |
| lock_corners_count: cycles without exactly 32 VCO periods, 10 in lock | 0 | 0 | 0 | 0 | schematic |
| lock_corners_sign: correction of the wrong sign | 0 | 0 | 0 | 0 | schematic |
| model_agreement: model against transistors on a 0.6 ns step | at most 20 % of step | 9.20 | 11.14 | 15.28 | model and schematic |
| logic_bench: failed checks of 67 cases | 0 | 0 | | | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | | | logic |

The transistor runs do not show acquisition. Each settles from a band and
vctrl that the bench finds at its own corner (the controller's search on the
VCO testbench, then the whole loop held at two levels with the pump off),
after a phase step with div leading. Frequency acquisition from reset, the
band search, loss of lock and failed calibration are shown by the controller
on the fitted real-number models.

Still open are the jitter row, the quadrature row and its stretch row, the
four duty rows and the three rows of the controller's flow run. The parts not
built yet (noise bench and budget, phases bench, drawn divider and buffers,
flow run) and the budgets of the plan that the schematic still misses are in
signoff/pending, which `make test` prints before the sign-off run, each with
its reason.

![Lock transient](plots/lock_transient.png)

![VCO tuning curves](plots/vco_tuning.png)

The lock transient is the tt record of the sign-off run above, drawn by
scripts/plot_lock.py, which prints the run's folder and commit under the
plot. The tuning curves come from `make vco-sweep` at tt, ss and ff on the
same circuits, drawn by scripts/plot_vco.py. `make plots` redraws both.

## Set-up and use

On a fresh machine of this project's kind (Debian with ngspice 45, Icarus
Verilog, OpenVAF and Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, Python
3.11 and `signoff` on the path), two commands do all the set-up and the work:

```
make lock      # the main job: the whole-PLL lock transient at tt, figures and cycles.csv in build/lock-tt
make test      # unit tests, then the sign-off run of signoff/pll.toml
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
| `make loop CORNER=ss` | the loop bench at one corner: the Verilog-A settling runs and the 18-cycle transistor step |
| `make logic` | the controller's Icarus bench around the tt, ss and ff models |
| `make fits` | the committed parameter files models/fitted/CORNER.toml |
| `make vco-sweep CORNER=ss`, `make vco-crossings` | every band every 0.05 V at a corner, or at the four crossings |
| `make bench B=vco CORNER=ss` | one block testbench at one corner (`PARAMS="name=value ..."` sets its parameters) |
| `make op` | the bias currents of the whole PLL |
| `make plots` | the two plots above |

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, and pll.sp, the top level with estimated wire loads |
| rtl/ | the controller in SystemVerilog |
| benches/ | ngspice testbenches of the blocks, the lock, loop and blocks benches, and the logic bench |
| models/ | fitted parameter files, real-number SystemVerilog models, the Verilog-A VCO and divider, and the behavioural blocks of the bring-up |
| selvedge/ | measurement code of the benches, the fits, the loop model and the operating-point search |
| scripts/ | fits, sweeps, plots and the bench runner |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | datasheet, design review table, bring-up notes and the design failures met (doc/failures/) |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
