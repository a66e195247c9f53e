* ----------------------------------------------------------------------------
* pll.sp  Top level: blocks wired with estimated wire loads
* ----------------------------------------------------------------------------
* The controller joins this level in the macro's top, rtl/selvedge_clock.sv,
* so its signals (clk_ref, div_out, flag, band0..band3, en, pump_en, hold)
* are ports here.

.subckt pll vdd vss ref_in ibias clk_0 clk_90 clk_180 clk_270
+ clk_ref div_out flag band0 band1 band2 band3 en pump_en hold

* ---- reference and phase detection ----------------------------------------
xref    ref_in clk_ref vdd vss                  ref_buffer
xpfd    clk_ref div_out up dn upb dnb vdd vss    pfd
xwindow up dn clk_ref flag vdd vss               window_detector

* ---- bias, pump and filter ------------------------------------------------
xbias   ibias en i_cp i_vco i_div i_buf vdd vss  bias_gen
xpump   up upb dn dnb pump_en i_cp vctrl vdd vss charge_pump
xfilter vctrl hold vdd vss                       loop_filter

* ---- oscillator -----------------------------------------------------------
xvbias  i_vco en tail_gate vdd vss               vco_bias
xvco    vctrl band0 band1 band2 band3 tail_gate vco_p vco_n vdd vss vco

* ---- phase generator and divider chain ------------------------------------
xphase  vco_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd vss phase_gen
xdiv1   tap div2 div2b vdd vss                   tspc_div2
xdiv2   div2 div4 div4b vdd vss                  tspc_div2
xdiv3   div4 div8 div8b vdd vss                  tspc_div2
xdiv4   div8 div_out div16b vdd vss              tspc_div2

* ---- estimated wire loads -------------------------------------------------
xw_vctrl  vctrl vss     cparasitic c=10f  $ pump to filter and varactors, 100 um
xw_vcop   vco_p vss     cparasitic c=8f   $ tank to divider, 60 um
xw_vcon   vco_n vss     cparasitic c=8f
xw_tap    tap vss       cparasitic c=5f   $ tap to first TSPC stage
xw_div    div_out vss   cparasitic c=10f  $ chain end to PFD, 80 um
xw_ref    clk_ref vss   cparasitic c=20f  $ buffer to PFD, detector and controller
xw_up     up vss        cparasitic c=3f
xw_dn     dn vss        cparasitic c=3f
xw_upb    upb vss       cparasitic c=3f
xw_dnb    dnb vss       cparasitic c=3f
xw_tail   tail_gate vss cparasitic c=5f
.ends pll
