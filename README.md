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
| phase error at the first reference edge | RESULT_START ns | at least 0.6 ns | `make lock` (lock bench), tt | schematic |
| window-detector flags in the last 16 of 40 cycles | RESULT_FLAGS | 0 | `make lock`, tt | schematic |
| mean phase error over the last 4 of 40 cycles | RESULT_ERROR ps | at most 100 ps | `make lock`, tt | schematic |
| supply power of the whole IP in lock, buffers included | RESULT_POWER mW | at most 36 mW | `make lock`, tt | schematic |
| VCO coverage, 16 bands, vctrl 0.3 to 0.9 V | 4.512 to 5.100 GHz | 4.52 to 5.09 GHz (design target) | benches/vco.sp swept by band and vctrl, tt | schematic |
| KVCO at 4.8 GHz (band 7, 0.594 V) | 210 MHz/V | 160 to 250 MHz/V (design target) | benches/vco.sp, tt | schematic |

Every other row of the specification is still open. `make test` prints the
open items (signoff/pending) before the sign-off run, and the run prints each
row with its state.

![Lock transient](plots/lock_transient.png)

## Set-up and use

On a fresh machine of this project's kind (Debian with ngspice 45, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3.11 and `signoff` on the path), two
commands do all the set-up and the work:

```
make lock      # the main job: the whole-PLL lock transient at tt, figures and cycles.csv in build/lock-tt
make test      # unit tests, then the sign-off run of signoff/pll.toml
```

Each creates its Python environment in build/venv from requirements.txt on
first use. `make plots` redraws plots/lock_transient.png from the last `make
lock`. `make bench B=vco CORNER=ss` runs one block testbench at one corner, and
`make op` prints the bias currents of the whole PLL.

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
