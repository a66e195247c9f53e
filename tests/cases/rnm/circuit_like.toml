# ----------------------------------------------------------------------------
# circuit_like.toml  Hand-written model parameters near the typical circuit
# ----------------------------------------------------------------------------
# Written by hand as a test input of tests/test_rnm.py. Not fitted.
corner = "tt"
vdd_v = 1.2
temp_c = 27.0
divide_ratio = 32

vco_v0_v = 0.6
vco_vmin_v = 0.05
vco_vmax_v = 1.15
vco_c0_hz = [5.09e9, 5.052e9, 5.014e9, 4.976e9, 4.938e9, 4.9e9, 4.862e9, 4.824e9,
             4.786e9, 4.748e9, 4.71e9, 4.672e9, 4.634e9, 4.596e9, 4.558e9, 4.52e9]
vco_c1_hz_per_v = [2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8,
                   2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8, 2.0e8]
vco_c2_hz_per_v2 = [-4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7,
                    -4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7, -4.0e7]
vco_c3_hz_per_v3 = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]

filter_r_ohm = 16.0e3
filter_c1_f = 12.9e-12
filter_c2_f = 0.54e-12
hold_v_v = 0.6
hold_r_ohm = 3.7e3

pump_v_v = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6,
            0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2]
pump_up_a = [256e-6, 255.5e-6, 255e-6, 254.5e-6, 254e-6, 253.5e-6, 253e-6, 252.5e-6, 252e-6,
             251.5e-6, 251e-6, 250.5e-6, 250e-6, 249.5e-6, 249e-6, 248.5e-6, 248e-6, 247.5e-6,
             247e-6, 246.5e-6, 159.8e-6, 86.8e-6, 30.6e-6, 0.0, 0.0]
pump_dn_a = [0.0, 0.0, 30.4e-6, 86.1e-6, 158.5e-6, 244.5e-6, 245.0e-6, 245.5e-6, 246.0e-6,
             246.5e-6, 247.0e-6, 247.5e-6, 248.0e-6, 248.5e-6, 249.0e-6, 249.5e-6, 250.0e-6,
             250.5e-6, 251.0e-6, 251.5e-6, 252.0e-6, 252.5e-6, 253.0e-6, 253.5e-6, 254.0e-6]
pump_collapse_s = 2.0e-9
pump_recovery_s = 20.0e-9
pump_recovery_depth = 0.3

pfd_reset_s = 200e-12
pfd_delay_s = 150e-12
window_threshold_s = 0.5e-9
ref_buffer_delay_s = 60e-12
cml_fmax_hz = 6.0e9
tspc_fmax_hz = [3.0e9, 1.6e9, 0.8e9, 0.4e9]
divider_delay_s = 250e-12
