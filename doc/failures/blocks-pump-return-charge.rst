Pump idle side returns with a charge the model does not carry
=============================================================

The pump model of the fitted parameter file lets the idle side's current
fall while the other side pumps alone and return with one time constant, so
after a long one-sided pulse the idle side can only deliver less than its
table current. benches/blocks/pump_pulse.sp (output held at vdd/2, one-sided
pulses of 1, 3, 10 and 40 ns, each followed by 25 ns with both sides on)
showed more than that at tt. In the first 2 ns after both sides turn on,
the idle side delivers an excess: 0.24 pC of sink charge after 40 ns of up
alone and 0.37 pC of source charge after 40 ns of dn alone. Only after that
does the sink side show the deficit that the model describes (34 % at its
start, recovering in 2.6 ns). The source side shows no deficit at all after
dn alone.

While one side pumps alone, the idle side's current flows into the dummy
node, which its two follower OTAs cannot hold, so the idle side's internal
node (nsink or psrc) runs to a rail. When its switch closes, that node's
capacitance discharges into vctrl.

The circuit is unchanged. The fit takes the deficit from 2 ns after the
switch on, for the side that shows the larger one, and the blocks bench
prints the charge of the first 2 ns (pump_return_charge_up_pc and
pump_return_charge_dn_pc) at every corner, so that acquisition in the
real-number model can be judged against it.
