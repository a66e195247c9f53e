Clock buffer duty cycle at the slow corner
==========================================

The phases testbench at ss (1.14 V, 105 C) first failed every rise and fall
time measurement, because clk_0 to clk_270 never reached 80 % of the supply.
The self-biased inverter was 1 um wide and fed a 2 um stage, and near its
threshold its gain at 2.4 GHz was only about 1.3, so the chain never switched
fully. Doubling every stage restored full swing but left a duty cycle of
62 %. A wider pre-stage pair (6 um) to raise the swing at the inverter
loaded the divider so much that the divider stopped at ss, so the pair was
kept at 2 um and its current raised from 150 uA to 250 uA instead. The
clocks at ss then swing from 0.23 V to 1.15 V with a duty cycle of 62 %.

At tt the duty cycle is 50.5 % and at ff 50.9 %. At ss the duty cycle still
misses the 47 to 53 % window, and this case is open. More swing at the
inverter input is needed at ss, from a pre-stage with more gain or from one
more inverter stage ahead of the drivers.
