# selvedge-clock

selvedge-clock is a 4.8 GHz integer-N charge-pump PLL in IHP SG13G2 (1.2 V
CMOS). It multiplies a 147.5 to 153.75 MHz reference by 32 and hands a 9.6 Gb/s
quarter-rate serializer four 2.4 GHz phases (clk_0, clk_90, clk_180, clk_270).
Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv
devices, rppd resistors and cap_cmim capacitors, and the whole loop locks on
transistors in ngspice at the typical corner.

```
 ref_in -> [ref_buffer] -> [pfd] --up/dn--> [charge_pump] --> [loop_filter] --vctrl--> [vco] --4.8 GHz-->
                |            |  `-> [window_detector] -> flag                   ^ hold      band[3:0] |
                |            ^                                                                         |
                |            `--- div_out <- [tspc_div2 x4] <- [phase_tap] <- [cml2cmos x4] <- [cml_div2] <-'
                |                                                          `-> clk_0, clk_90, clk_180, clk_270
                `-> clk_ref (to the controller)
 ibias -> [bias_gen] -> i_cp, i_vco (via vco_bias), i_div, i_buf
```

## Results

The table below gives the figures of the runs that exist so far, each with
the run that made it and whether it comes from the schematic or a model. No
block is drawn yet, so no figure comes from an extracted layout.

| figure | value | limit | run | source |
|---|---|---|---|---|
| phase error at the first counted reference edge | 0.731 ns | at least 0.6 ns | lock bench in `signoff run signoff/pll.toml`, tt | schematic |
| window-detector flags in the last 16 of 40 cycles | 0 | 0 | the same run | schematic |
| mean phase error over the last 4 of 40 cycles | 42.8 ps | at most 100 ps | the same run | schematic |
| supply power of the whole IP in lock, buffers included | 8.98 mW | at most 36 mW | the same run | schematic |
| VCO coverage, 16 bands, vctrl 0.3 to 0.9 V | 4.512 to 5.100 GHz | 4.52 to 5.09 GHz (plan) | `make vco-sweep`, tt | schematic |
| largest spacing of adjacent band centres | 36.5 MHz | 38 MHz (plan) | `make vco-sweep`, tt | schematic |
| least overlap of adjacent bands | 73.2 % | 25 % | `make vco-sweep`, tt | schematic |
| KVCO at 0.6 V, band 7 | 210 MHz/V | 160 to 250 MHz/V (plan) | `make vco-sweep`, tt | schematic |

The VCO rows are at tt only, so they stand beside the specification's range
and overlap rows, which hold at every corner and stay open until the blocks
bench runs them there.

Every other row of the specification is still open. `make test` prints the
open items (signoff/pending) before the sign-off run, and the run prints each
row with its state.

![Lock transient](plots/lock_transient.png)

![VCO tuning curves](plots/vco_tuning.png)

Both plots are drawn by `make plots` (scripts/plot_lock.py and
scripts/plot_vco.py); the lock transient is that of the sign-off run above.

## Set-up and use

On a fresh machine of this project's kind (Debian with ngspice 45, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3.11 and `signoff` on the path), two
commands do all the set-up and the work:

```
make lock      # the main job: the whole-PLL lock transient at tt, figures and cycles.csv in build/lock-tt
make test      # unit tests, then the sign-off run of signoff/pll.toml
```

CI runs `bash .ci/run`, which installs the Debian packages it needs and then
runs `make test`.

Each creates its Python environment in build/venv from requirements.txt on
first use. `make bench B=vco CORNER=ss` runs one block testbench at one
corner, `make vco-sweep` sweeps every band, and `make op` prints the bias
currents of the whole PLL. `make plots` redraws the plots from the last `make
lock` and `make vco-sweep` at tt.

The project needs the `signoff` command, which judges every row of the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stay on the open list the verdict is SIGNOFF OPEN.

## Repository

| folder | contents |
|---|---|
| circuits/ | one block a file, and pll.sp, the top level with estimated wire loads |
| benches/ | ngspice testbenches of the blocks, op.sp, and the lock bench (lock.sp, lock.py) |
| selvedge/ | measurement code of the benches |
| models/behavioural/ | behavioural blocks, used only to bring the loop up |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | datasheet, design review findings and the design failures met |
| tests/ | unit tests of the measurement code and the operating point |
