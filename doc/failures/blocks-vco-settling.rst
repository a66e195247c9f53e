VCO frequency still falling when the fit reads it
=================================================

The blocks bench now reads each VCO point over ten cycles from 3 ns instead
of twenty from 6 ns. Against the old window the frequencies moved by up to
+0.4 MHz at tt, +1.2 MHz at ss and -0.8 MHz at ff. Longer runs of
benches/vco.sp showed that neither window sees a settled oscillator:

- tt, band 0, vctrl 0.6 V: 5.16189 GHz over ten cycles from 3 ns, 5.16156 GHz
  over twenty from 6 ns, and 5.16110 GHz from 30 ns on.
- ss, band 2, vctrl 0.57 V: 5.13948 GHz from 3 ns, 5.13843 GHz from 6 ns, and
  5.13511 GHz from 70 ns, still falling by about 0.3 MHz every 10 ns.

The varactor gates are biased through 31 kOhm and coupled to the tank by up
to 540 fF, so their DC level, which the swing moves, settles over tens of
nanoseconds. The fitted curves therefore sit some MHz above the settled
oscillator at ss with either window.

The circuit is unchanged. The band choices of the controller model sit on
count-window boundaries, so the figures built on them move by whole steps
for a small shift of every curve: with the old tt fit moved by +-0.1 MHz,
search_vctrl_margin_v went from 0.188 V to 0.162 V and 0.173 V, and with
the old ss fit moved by +0.5 MHz lock_time_us went from 9.30 to 8.88. A
change of that size between two fits is no change of the design.
