* ==============================================================================
* modes_drive.inc   Transient drive per mode and Q code
* ==============================================================================

* Written by scripts/modes.py from a run of bench modes_ac

.csparam amplitude_lp_0  = 9.5505e-02
.csparam frequency_lp_0  = 1.0000e+05
.csparam amplitude_lp_1  = 9.5505e-02
.csparam frequency_lp_1  = 1.0000e+05
.csparam amplitude_lp_2  = 9.5505e-02
.csparam frequency_lp_2  = 1.0000e+05
.csparam amplitude_lp_3  = 9.5505e-02
.csparam frequency_lp_3  = 1.0000e+05
.csparam amplitude_lp_4  = 9.5505e-02
.csparam frequency_lp_4  = 1.0000e+05
.csparam amplitude_lp_5  = 9.5010e-02
.csparam frequency_lp_5  = 3.7636e+05
.csparam amplitude_lp_6  = 9.1315e-02
.csparam frequency_lp_6  = 5.6817e+05
.csparam amplitude_lp_7  = 8.6110e-02
.csparam frequency_lp_7  = 6.8141e+05
.csparam amplitude_lp_8  = 7.6116e-02
.csparam frequency_lp_8  = 8.0150e+05
.csparam amplitude_lp_9  = 6.7991e-02
.csparam frequency_lp_9  = 8.6372e+05
.csparam amplitude_lp_10 = 5.8218e-02
.csparam frequency_lp_10 = 9.1736e+05
.csparam amplitude_lp_11 = 5.0563e-02
.csparam frequency_lp_11 = 9.4609e+05
.csparam amplitude_lp_12 = 4.1791e-02
.csparam frequency_lp_12 = 9.7537e+05
.csparam amplitude_lp_13 = 3.5770e-02
.csparam frequency_lp_13 = 9.8865e+05
.csparam amplitude_lp_14 = 2.8067e-02
.csparam frequency_lp_14 = 1.0016e+06
.csparam amplitude_lp_15 = 2.3235e-02
.csparam frequency_lp_15 = 1.0048e+06
.csparam amplitude_hp_0  = 8.6123e-02
.csparam frequency_hp_0  = 7.1436e+05
.csparam amplitude_hp_1  = 8.4235e-02
.csparam frequency_hp_1  = 7.3839e+05
.csparam amplitude_hp_2  = 8.2348e-02
.csparam frequency_hp_2  = 7.5989e+05
.csparam amplitude_hp_3  = 8.0392e-02
.csparam frequency_hp_3  = 7.7961e+05
.csparam amplitude_hp_4  = 7.8406e-02
.csparam frequency_hp_4  = 7.9792e+05
.csparam amplitude_hp_5  = 7.5009e-02
.csparam frequency_hp_5  = 8.2603e+05
.csparam amplitude_hp_6  = 7.1661e-02
.csparam frequency_hp_6  = 8.4963e+05
.csparam amplitude_hp_7  = 6.8205e-02
.csparam frequency_hp_7  = 8.7178e+05
.csparam amplitude_hp_8  = 6.2034e-02
.csparam frequency_hp_8  = 9.0398e+05
.csparam amplitude_hp_9  = 5.6887e-02
.csparam frequency_hp_9  = 9.2722e+05
.csparam amplitude_hp_10 = 5.0415e-02
.csparam frequency_hp_10 = 9.5019e+05
.csparam amplitude_hp_11 = 4.4873e-02
.csparam frequency_hp_11 = 9.6851e+05
.csparam amplitude_hp_12 = 3.8067e-02
.csparam frequency_hp_12 = 9.8468e+05
.csparam amplitude_hp_13 = 3.3049e-02
.csparam frequency_hp_13 = 9.9460e+05
.csparam amplitude_hp_14 = 2.6334e-02
.csparam frequency_hp_14 = 1.0034e+06
.csparam amplitude_hp_15 = 2.1993e-02
.csparam frequency_hp_15 = 1.0053e+06
.csparam amplitude_bp_0  = 9.7127e-02
.csparam frequency_bp_0  = 1.0000e+07
.csparam amplitude_bp_1  = 9.7096e-02
.csparam frequency_bp_1  = 1.0000e+07
.csparam amplitude_bp_2  = 9.7071e-02
.csparam frequency_bp_2  = 1.0000e+07
.csparam amplitude_bp_3  = 9.7049e-02
.csparam frequency_bp_3  = 1.0000e+07
.csparam amplitude_bp_4  = 9.7029e-02
.csparam frequency_bp_4  = 1.0000e+07
.csparam amplitude_bp_5  = 9.7001e-02
.csparam frequency_bp_5  = 1.0000e+07
.csparam amplitude_bp_6  = 9.6978e-02
.csparam frequency_bp_6  = 1.0000e+07
.csparam amplitude_bp_7  = 9.6958e-02
.csparam frequency_bp_7  = 7.4297e+05
.csparam amplitude_bp_8  = 9.6922e-02
.csparam frequency_bp_8  = 8.1654e+05
.csparam amplitude_bp_9  = 9.6902e-02
.csparam frequency_bp_9  = 8.5755e+05
.csparam amplitude_bp_10 = 9.6881e-02
.csparam frequency_bp_10 = 8.9619e+05
.csparam amplitude_bp_11 = 9.6865e-02
.csparam frequency_bp_11 = 9.2307e+05
.csparam amplitude_bp_12 = 9.6848e-02
.csparam frequency_bp_12 = 9.4322e+05
.csparam amplitude_bp_13 = 9.6836e-02
.csparam frequency_bp_13 = 9.5668e+05
.csparam amplitude_bp_14 = 9.6822e-02
.csparam frequency_bp_14 = 9.7405e+05
.csparam amplitude_bp_15 = 9.6813e-02
.csparam frequency_bp_15 = 9.7931e+05
.csparam amplitude_notch_0  = 9.8562e-02
.csparam frequency_notch_0  = 1.0000e+07
.csparam amplitude_notch_1  = 9.8535e-02
.csparam frequency_notch_1  = 1.0000e+07
.csparam amplitude_notch_2  = 9.8512e-02
.csparam frequency_notch_2  = 1.0000e+07
.csparam amplitude_notch_3  = 9.8491e-02
.csparam frequency_notch_3  = 1.0000e+07
.csparam amplitude_notch_4  = 9.8473e-02
.csparam frequency_notch_4  = 1.0000e+07
.csparam amplitude_notch_5  = 9.8448e-02
.csparam frequency_notch_5  = 1.0000e+07
.csparam amplitude_notch_6  = 9.8427e-02
.csparam frequency_notch_6  = 1.0000e+07
.csparam amplitude_notch_7  = 9.8409e-02
.csparam frequency_notch_7  = 1.0000e+07
.csparam amplitude_notch_8  = 9.8373e-02
.csparam frequency_notch_8  = 1.0000e+07
.csparam amplitude_notch_9  = 9.7914e-02
.csparam frequency_notch_9  = 3.6497e+06
.csparam amplitude_notch_10 = 9.6542e-02
.csparam frequency_notch_10 = 3.4257e+06
.csparam amplitude_notch_11 = 9.5539e-02
.csparam frequency_notch_11 = 3.2324e+06
.csparam amplitude_notch_12 = 9.4492e-02
.csparam frequency_notch_12 = 2.9754e+06
.csparam amplitude_notch_13 = 9.3765e-02
.csparam frequency_notch_13 = 2.7467e+06
.csparam amplitude_notch_14 = 9.2749e-02
.csparam frequency_notch_14 = 2.2583e+06
.csparam amplitude_notch_15 = 9.1685e-02
.csparam frequency_notch_15 = 1.6036e+06
.csparam amplitude_ap_0  = 5.0802e-02
.csparam frequency_ap_0  = 1.0000e+05
.csparam amplitude_ap_1  = 5.3052e-02
.csparam frequency_ap_1  = 1.0296e+06
.csparam amplitude_ap_2  = 5.3232e-02
.csparam frequency_ap_2  = 1.0290e+06
.csparam amplitude_ap_3  = 5.3447e-02
.csparam frequency_ap_3  = 1.0285e+06
.csparam amplitude_ap_4  = 5.3683e-02
.csparam frequency_ap_4  = 1.0283e+06
.csparam amplitude_ap_5  = 5.4041e-02
.csparam frequency_ap_5  = 1.0274e+06
.csparam amplitude_ap_6  = 5.4466e-02
.csparam frequency_ap_6  = 1.0272e+06
.csparam amplitude_ap_7  = 5.4905e-02
.csparam frequency_ap_7  = 1.0268e+06
.csparam amplitude_ap_8  = 5.5778e-02
.csparam frequency_ap_8  = 1.0265e+06
.csparam amplitude_ap_9  = 5.6686e-02
.csparam frequency_ap_9  = 1.0261e+06
.csparam amplitude_ap_10 = 5.7995e-02
.csparam frequency_ap_10 = 1.0259e+06
.csparam amplitude_ap_11 = 5.9428e-02
.csparam frequency_ap_11 = 1.0255e+06
.csparam amplitude_ap_12 = 6.1702e-02
.csparam frequency_ap_12 = 1.0254e+06
.csparam amplitude_ap_13 = 6.4075e-02
.csparam frequency_ap_13 = 1.0252e+06
.csparam amplitude_ap_14 = 6.8577e-02
.csparam frequency_ap_14 = 1.0243e+06
.csparam amplitude_ap_15 = 7.2451e-02
.csparam frequency_ap_15 = 1.0203e+06
