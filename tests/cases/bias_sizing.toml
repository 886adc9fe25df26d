# test input for the unit tests of src/blocks/bias.rs, in the form that sizing/size_bias.py writes

[design]
variant = "L4_np"
cascodes = "np"
k = 4
icore_ua = 2.5
iref_ua = 5
ib_ua = 1.25
ipc_ua = 0.3652
istartup_ua = 0.08277

[device.M1]
dev = "nfet_01v8"
w_um = 2
l_um = 4
fingers = 4

[device.M2]
dev = "nfet_01v8"
w_um = 2
l_um = 4
fingers = 16

[device.M3]
dev = "pfet_01v8"
w_um = 2
l_um = 4
fingers = 8

[device.M4]
dev = "pfet_01v8"
w_um = 2
l_um = 4
fingers = 8

[device.M5]
dev = "pfet_01v8"
w_um = 2
l_um = 4
fingers = 16

[device.M6]
dev = "pfet_01v8"
w_um = 2
l_um = 4
fingers = 4

[device.M2c]
dev = "nfet_01v8"
w_um = 2
l_um = 1
fingers = 8

[device.M3c]
dev = "pfet_01v8"
w_um = 2
l_um = 1
fingers = 4

[device.M4c]
dev = "pfet_01v8"
w_um = 2
l_um = 1
fingers = 4

[device.M5c]
dev = "pfet_01v8"
w_um = 2
l_um = 1
fingers = 8

[device.M6c]
dev = "pfet_01v8"
w_um = 2
l_um = 1
fingers = 2

[device.Mnb]
dev = "nfet_01v8"
w_um = 2
l_um = 4
fingers = 1
series = 2

[device.Mpb]
dev = "pfet_01v8"
w_um = 0.535
l_um = 8
fingers = 2

[device.MSU1]
dev = "pfet_01v8"
w_um = 0.42
l_um = 20
fingers = 1
series = 5

[device.MSU2]
dev = "nfet_01v8"
w_um = 2.665
l_um = 4
fingers = 1

[device.MSU3]
dev = "nfet_01v8"
w_um = 0.42
l_um = 1
fingers = 1

[device.MSU4]
dev = "nfet_01v8"
w_um = 0.42
l_um = 1
fingers = 1

[sink.M1]
dev = "nfet_01v8"
w_um = 2
l_um = 4
fingers = 12

[sink.M2]
dev = "nfet_01v8"
w_um = 2
l_um = 4
fingers = 12

[sink.M3]
dev = "nfet_01v8"
w_um = 2
l_um = 1
fingers = 8

[sink.M4]
dev = "nfet_01v8"
w_um = 2
l_um = 1
fingers = 8

[sink.MWS]
dev = "nfet_01v8"
w_um = 0.5
l_um = 8
fingers = 2

[resistor.R]
segments = 4
dev = "res_xhigh_po"
w_um = 1.41
l_um = 15.58
squares = 11.0496
r_ohm_tt = 23061.9

[prediction]
line_pct_per_v_tt = 0.22483
line_pct_per_v_worst = 0.405024
line_worst_corner = "ss_cold_low"
compliance_pct_tt = 0.0856554
compliance_pct_worst = 0.149461
compliance_worst_corner = "ss_cold_low"
idd_ua_tt = 11.6968
idd_ua_worst = 18.4311
idd_worst_corner = "ss_hot_high_rlow"
sigma_pct_tt = 0.900868
sigma_pct_cold_worst = 1.15964
sigma_worst_corner = "ff_cold_low_rhigh"
band_pct_worst = 3.54367
current_sigma_pct_tt = 2.36255
iout_ua_tt = 5.00136
iout_ua_min = 3.34612
iout_ua_max = 7.90041
rail_vds_over_vdsat_min = 1.89943
release_pct_tt = 9.53271
release_pct_min = 4.46838
release_min_corner = "ff_hot_low"
release_pct_max = 15.622
release_max_corner = "ff_cold_high"
core_ua_tt = 2.49973
r_ohm_tt = 23061.9
nbias_v_tt = 0.640993
pbias_v_tt = 0.681489
vcas_v_tt = 0.833205
vpc_v_tt = 0.478689

[prediction.corner]
tt = { line_pct_per_v = 0.2248, compliance_pct = 0.08566, idd_ua = 11.7, iout_ua = 5.001, sigma_pct = 0.9009, offset_pct = 0.0368, rail_vds_over_vdsat = 1.967, release_pct = 9.533 }
ss_cold_low = { line_pct_per_v = 0.405, compliance_pct = 0.1495, idd_ua = 7.926, iout_ua = 3.39, sigma_pct = 1.143, offset_pct = 0.0585, rail_vds_over_vdsat = 1.991, release_pct = 7.361 }
ss_hot_low = { line_pct_per_v = 0.173, compliance_pct = 0.08915, idd_ua = 12.52, iout_ua = 5.375, sigma_pct = 0.7405, offset_pct = 0.03587, rail_vds_over_vdsat = 1.899, release_pct = 5.843 }
ff_cold_high = { line_pct_per_v = 0.3036, compliance_pct = 0.1169, idd_ua = 11.48, iout_ua = 4.879, sigma_pct = 1.064, offset_pct = 0.04886, rail_vds_over_vdsat = 2.044, release_pct = 15.62 }
ff_hot_high = { line_pct_per_v = 0.1443, compliance_pct = 0.1009, idd_ua = 18.18, iout_ua = 7.786, sigma_pct = 0.6829, offset_pct = 0.03081, rail_vds_over_vdsat = 1.975, release_pct = 9.076 }
ff_hot_low = { line_pct_per_v = 0.1443, compliance_pct = 0.1009, idd_ua = 18.1, iout_ua = 7.782, sigma_pct = 0.683, offset_pct = 0.03083, rail_vds_over_vdsat = 1.975, release_pct = 4.468 }
sf_cold_low = { line_pct_per_v = 0.3733, compliance_pct = 0.1271, idd_ua = 9.358, iout_ua = 4.011, sigma_pct = 1.109, offset_pct = 0.05909, rail_vds_over_vdsat = 2.034, release_pct = 5.574 }
sf_hot_high = { line_pct_per_v = 0.1694, compliance_pct = 0.09002, idd_ua = 14.87, iout_ua = 6.364, sigma_pct = 0.7165, offset_pct = 0.03829, rail_vds_over_vdsat = 1.941, release_pct = 9.813 }
fs_cold_low = { line_pct_per_v = 0.344, compliance_pct = 0.1337, idd_ua = 9.316, iout_ua = 3.984, sigma_pct = 1.106, offset_pct = 0.04703, rail_vds_over_vdsat = 1.992, release_pct = 7.806 }
fs_hot_high = { line_pct_per_v = 0.1525, compliance_pct = 0.09009, idd_ua = 14.87, iout_ua = 6.354, sigma_pct = 0.7149, offset_pct = 0.02941, rail_vds_over_vdsat = 1.922, release_pct = 11.52 }
ss_cold_low_rlow = { line_pct_per_v = 0.3171, compliance_pct = 0.1114, idd_ua = 11.53, iout_ua = 4.943, sigma_pct = 1.042, offset_pct = 0.03886, rail_vds_over_vdsat = 2.023, release_pct = 5.048 }
ff_hot_high_rhigh = { line_pct_per_v = 0.1684, compliance_pct = 0.08877, idd_ua = 12.45, iout_ua = 5.315, sigma_pct = 0.7525, offset_pct = 0.0429, rail_vds_over_vdsat = 1.901, release_pct = 13.3 }
ss_hot_high_rlow = { line_pct_per_v = 0.1482, compliance_pct = 0.1084, idd_ua = 18.43, iout_ua = 7.9, sigma_pct = 0.6689, offset_pct = 0.02491, rail_vds_over_vdsat = 1.982, release_pct = 8.214 }
ff_cold_low_rhigh = { line_pct_per_v = 0.3872, compliance_pct = 0.1408, idd_ua = 7.829, iout_ua = 3.346, sigma_pct = 1.16, offset_pct = 0.06474, rail_vds_over_vdsat = 2.014, release_pct = 8.42 }

[capacitor.C]
dev = "cap_mim_m3_1"
unit_um = 11
units = 4
