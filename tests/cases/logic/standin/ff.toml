# ----------------------------------------------------------------------------
# ff.toml  Stand-in model parameters at ff, round numbers
# ----------------------------------------------------------------------------
# Round numbers chosen for the logic bench and its tests, not a fit: code 0
# at 5.020 GHz at 0.6 V, bands 35 MHz apart, 230 MHz/V, and a 250 uA pump
# that falls to zero within 0.15 V of either rail.
corner               = "ff"
vdd_v                = 1.26
temp_c               = -40
divide_ratio         = 32
vco_v0_v             = 0.6
vco_vmin_v           = 0.0
vco_vmax_v           = 1.26
vco_c0_hz            = [5.0200e+09, 4.9850e+09, 4.9500e+09, 4.9150e+09, 4.8800e+09, 4.8450e+09, 4.8100e+09, 4.7750e+09, 4.7400e+09, 4.7050e+09, 4.6700e+09, 4.6350e+09, 4.6000e+09, 4.5650e+09, 4.5300e+09, 4.4950e+09]
vco_c1_hz_per_v      = [2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08, 2.300e+08]
vco_c2_hz_per_v2     = [-4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07, -4.00e+07]
vco_c3_hz_per_v3     = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
filter_r_ohm         = 16000.0
filter_c1_f          = 12.9e-12
filter_c2_f          = 0.54e-12
hold_v_v             = 0.630
hold_r_ohm           = 20000.0
pump_v_v             = [0.00, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.26]
pump_up_a            = [0.0000e+00, 8.3333e-05, 1.6667e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 1.8333e-04, 1.0000e-04, 1.6667e-05, 0.0000e+00]
pump_dn_a            = [0.0000e+00, 8.3333e-05, 1.6667e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 2.5000e-04, 1.8333e-04, 1.0000e-04, 1.6667e-05, 0.0000e+00]
pump_collapse_s      = 20e-9
pump_recovery_s      = 50e-9
pump_recovery_depth  = 0.2
pfd_reset_s          = 200e-12
pfd_delay_s          = 100e-12
window_threshold_s   = 0.5e-9
ref_buffer_delay_s   = 80e-12
cml_fmax_hz          = 9.5e9
tspc_fmax_hz         = [6.2e9, 4.0e9, 3.0e9, 2.0e9]
divider_delay_s      = 150e-12
