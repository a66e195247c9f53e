* ----------------------------------------------------------------------------
* window_detector.sp  Flags UP/DN pulse pairs wider apart than 0.5 ns
* ----------------------------------------------------------------------------
* flag is updated at each rising edge of ref and then shows whether the UP and
* DN pulses that were reset together during the reference period just ended
* differed in width by more than the threshold. This holds whether ref leads
* (UP wider) or div leads (DN wider, DN rising before the ref edge), because
* the pair always ends after the ref edge that opens the period.

.subckt window_detector up dn ref flag vdd vss

* ---- first edge, held and delayed -------------------------------------------
* The first rising edge of the pair sets a flip-flop, whose output is delayed
* by an rppd and cap_cmim stage. The RC node must be driven from a held level,
* since an RC stage would swallow a UP or DN pulse shorter than its delay.
xeither   either up dn vdd vss                sg13g2_or2_1
xstart    start start_n either vdd clear_b vdd vss sg13g2_dfrbp_1
xrc_drive rc_in start vdd vss                 sg13g2_inv_1
xr1       rc_in rc vss rppd w=0.5u l=33u b=0  $ about 17 kOhm, RC near 1.3 ns
xc1       rc vss cap_cmim w=7u l=7u           $ about 75 fF
xmrc      rc start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast recharge between cycles
xrc_sense late rc vdd vss                     sg13g2_inv_1

* ---- last edge, delayed -----------------------------------------------------
* The threshold is the RC delay less this gate chain, so the MOS share of the
* RC path is cancelled and the threshold moves over corners less than R times
* C alone would.
xboth     both up dn vdd vss                  sg13g2_and2_1
xchain1   both1 both vdd vss                  sg13g2_dlygate4sd2_1
xchain2   both2 both1 vdd vss                 sg13g2_dlygate4sd2_1
xchain3   both3 both2 vdd vss                 sg13g2_dlygate4sd2_1
xchain4   both4 both3 vdd vss                 sg13g2_dlygate4sd2_1
xchain5   both5 both4 vdd vss                 sg13g2_dlygate4sd2_1
xchain6   sample both5 vdd vss                sg13g2_dlygate4sd2_1

* ---- compare, clear and flag ------------------------------------------------
* The start flip-flop is cleared after the compare register has sampled, by a
* pulse stretched past the kit minimum reset width.
xcompare  wide wide_n sample late vdd vdd vss sg13g2_dfrbp_1
xstretch  sample_late sample vdd vss          sg13g2_dlygate4sd1_1
xclear    clear_b sample sample_late vdd vss  sg13g2_nor2_1
xflag     flag flag_n ref wide vdd vdd vss    sg13g2_dfrbp_1
.ends window_detector
