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
* by an rppd into a MOS gate capacitor. The RC node must be driven from a held
* level, since an RC stage would swallow a UP or DN pulse shorter than its
* delay. A MOS gate is used instead of a cap_cmim because its capacitance and
* threshold move against the rppd over the corners, where a cap_cmim moves
* with it.
xeither   either up dn vdd vss                sg13g2_or2_1
xstart    start start_n either vdd clear_b vdd vss sg13g2_dfrbp_1
xrc_drive rc_in start vdd vss                 sg13g2_inv_1
xr1       rc_in rc vss rppd w=0.5u l=41u b=0  $ about 21 kOhm, sets the threshold with xmcap
xmcap     vss rc vss vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u  $ about 33 fF in inversion
xmrc      rc start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast recharge between cycles
xrc_sense late rc vdd vss                     sg13g2_inv_1

* ---- last edge, held ------------------------------------------------------
* UP and DN overlap by as little as 100 ps in the first cycles of a settling
* loop at ss, which a kit gate pair or delay cell swallows. UP and DN
* together therefore pull a held node low through one stack, and the
* latch holds it until the first delay cell's output rearms it. The sample
* clock is then about one delay cell wide (0.31 ns at ff to 0.59 ns at ss)
* whatever the overlap, above the compare register's least clock width.
xmset1    hold_b up set_mid vss      sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ wide stack, catches 70 ps of overlap at ss
xmset2    set_mid dn vss vss         sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
xmmid     set_mid dn vdd vdd         sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds the stack node high, so UP alone shares no charge
xmkeep1   hold_b paired keep_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ holds the set state
xmkeep2   keep_mid rearm vss vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ opened by rearm, so the reset does not fight it
xmidle    hold_b paired vdd vdd      sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak idle keeper, loses to the stack
xmrearm   hold_b rearm vdd vdd       sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ weaker than the stack, so a pair still overlapping wins
xmheldp   paired hold_b vdd vdd      sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ high threshold, rises early in the fall of hold_b
xmheldn   paired hold_b vss vss      sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xrearm    rearm paired1 vdd vss               sg13g2_inv_1

* ---- last edge, delayed -----------------------------------------------------
* The threshold is the RC delay less this chain. The chain cancels the gate
* delay in the RC path (start clock to Q, drive and sense inverters and the
* compare register's setup time), so the threshold moves over the corners
* less than either path does.
xchain1   paired1 paired vdd vss              sg13g2_dlygate4sd2_1
xchain2   paired2 paired1 vdd vss             sg13g2_dlygate4sd2_1
xchain3   paired3 paired2 vdd vss             sg13g2_dlygate4sd2_1
xchain4   sample paired3 vdd vss              sg13g2_dlygate4sd1_1

* ---- compare, clear and flag ------------------------------------------------
* The start flip-flop is cleared after the compare register has sampled, by a
* pulse stretched past the kit minimum reset width.
xcompare  wide wide_n sample late vdd vdd vss sg13g2_dfrbp_1
xstretch  sample_late sample vdd vss          sg13g2_dlygate4sd1_1
xclear    clear_b sample sample_late vdd vss  sg13g2_nor2_1
xflag     flag flag_n ref wide vdd vdd vss    sg13g2_dfrbp_1
.ends window_detector
