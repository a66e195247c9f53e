# ----------------------------------------------------------------------------
# linear.toml  Hand-written parameters of a linear loop
# ----------------------------------------------------------------------------
# Written by hand as a test input of tests/test_rnm.py. Not fitted. Flat pump
# tables, no collapse and a straight VCO curve make the loop linear, with
# natural frequency 0.5 MHz and damping 0.8; band 7 gives 4.8 GHz at 0.6 V.
corner = "tt"
vdd_v = 1.2
temp_c = 27.0
divide_ratio = 32

vco_v0_v = 0.6
vco_vmin_v = 0.0
vco_vmax_v = 1.2
vco_c0_hz = [5.0660e+09, 5.0280e+09, 4.9900e+09, 4.9520e+09, 4.9140e+09, 4.8760e+09, 4.8380e+09, 4.8000e+09,
             4.7620e+09, 4.7240e+09, 4.6860e+09, 4.6480e+09, 4.6100e+09, 4.5720e+09, 4.5340e+09, 4.4960e+09]
vco_c1_hz_per_v = [2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8]
vco_c2_hz_per_v2 = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
vco_c3_hz_per_v3 = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]

# C1 = 625 / (2 pi 0.5 MHz)^2, R = 2 (0.8) (2 pi 0.5 MHz) / 625, C2 = C1 / 200
filter_r_ohm = 8.042477e3
filter_c1_f = 63.32574e-12
filter_c2_f = 0.3166287e-12
hold_v_v = 0.6
hold_r_ohm = 3.7e3

pump_v_v = [0.00, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20]
pump_up_a = [100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6]
pump_dn_a = [100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6, 100e-6]
pump_collapse_s = 2.0e-9
pump_recovery_s = 20.0e-9
pump_recovery_depth = 0.0

pfd_reset_s = 200e-12
pfd_delay_s = 150e-12
window_threshold_s = 0.5e-9
ref_buffer_delay_s = 60e-12
cml_fmax_hz = 6.0e9
tspc_fmax_hz = [3.0e9, 1.6e9, 0.8e9, 0.4e9]
divider_delay_s = 250e-12
