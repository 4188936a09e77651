* ==============================================================================
* modes_drive.inc   Transient drive per mode and Q code
* ==============================================================================

* Written by scripts/modes.py from a run of bench modes_ac at tt_1v80_27

.csparam amplitude_lp_0  = 1.0053e-01
.csparam frequency_lp_0  = 1.0000e+05
.csparam amplitude_lp_1  = 1.0053e-01
.csparam frequency_lp_1  = 1.0000e+05
.csparam amplitude_lp_2  = 1.0053e-01
.csparam frequency_lp_2  = 1.0000e+05
.csparam amplitude_lp_3  = 1.0053e-01
.csparam frequency_lp_3  = 1.0000e+05
.csparam amplitude_lp_4  = 1.0053e-01
.csparam frequency_lp_4  = 1.0000e+05
.csparam amplitude_lp_5  = 9.9974e-02
.csparam frequency_lp_5  = 3.7734e+05
.csparam amplitude_lp_6  = 9.6087e-02
.csparam frequency_lp_6  = 5.6808e+05
.csparam amplitude_lp_7  = 9.0675e-02
.csparam frequency_lp_7  = 6.8129e+05
.csparam amplitude_lp_8  = 8.0376e-02
.csparam frequency_lp_8  = 7.9788e+05
.csparam amplitude_lp_9  = 7.1750e-02
.csparam frequency_lp_9  = 8.6363e+05
.csparam amplitude_lp_10 = 6.0680e-02
.csparam frequency_lp_10 = 9.1967e+05
.csparam amplitude_lp_11 = 5.3354e-02
.csparam frequency_lp_11 = 9.4604e+05
.csparam amplitude_lp_12 = 4.4046e-02
.csparam frequency_lp_12 = 9.7502e+05
.csparam amplitude_lp_13 = 3.7698e-02
.csparam frequency_lp_13 = 9.8905e+05
.csparam amplitude_lp_14 = 2.9604e-02
.csparam frequency_lp_14 = 1.0016e+06
.csparam amplitude_lp_15 = 2.4597e-02
.csparam frequency_lp_15 = 1.0051e+06
.csparam amplitude_hp_0  = 9.0650e-02
.csparam frequency_hp_0  = 7.1437e+05
.csparam amplitude_hp_1  = 8.8636e-02
.csparam frequency_hp_1  = 7.3842e+05
.csparam amplitude_hp_2  = 8.6668e-02
.csparam frequency_hp_2  = 7.5949e+05
.csparam amplitude_hp_3  = 8.4632e-02
.csparam frequency_hp_3  = 7.7985e+05
.csparam amplitude_hp_4  = 8.2533e-02
.csparam frequency_hp_4  = 7.9809e+05
.csparam amplitude_hp_5  = 7.8940e-02
.csparam frequency_hp_5  = 8.2629e+05
.csparam amplitude_hp_6  = 7.5467e-02
.csparam frequency_hp_6  = 8.4978e+05
.csparam amplitude_hp_7  = 7.1790e-02
.csparam frequency_hp_7  = 8.7199e+05
.csparam amplitude_hp_8  = 6.5462e-02
.csparam frequency_hp_8  = 9.0346e+05
.csparam amplitude_hp_9  = 6.0040e-02
.csparam frequency_hp_9  = 9.2665e+05
.csparam amplitude_hp_10 = 5.2644e-02
.csparam frequency_hp_10 = 9.5138e+05
.csparam amplitude_hp_11 = 4.7333e-02
.csparam frequency_hp_11 = 9.6811e+05
.csparam amplitude_hp_12 = 4.0108e-02
.csparam frequency_hp_12 = 9.8486e+05
.csparam amplitude_hp_13 = 3.4879e-02
.csparam frequency_hp_13 = 9.9394e+05
.csparam amplitude_hp_14 = 2.7831e-02
.csparam frequency_hp_14 = 1.0049e+06
.csparam amplitude_hp_15 = 2.3269e-02
.csparam frequency_hp_15 = 1.0058e+06
.csparam amplitude_bp_0  = 1.0224e-01
.csparam frequency_bp_0  = 1.0000e+07
.csparam amplitude_bp_1  = 1.0221e-01
.csparam frequency_bp_1  = 1.0000e+07
.csparam amplitude_bp_2  = 1.0218e-01
.csparam frequency_bp_2  = 1.0000e+07
.csparam amplitude_bp_3  = 1.0216e-01
.csparam frequency_bp_3  = 1.0000e+07
.csparam amplitude_bp_4  = 1.0214e-01
.csparam frequency_bp_4  = 1.0000e+07
.csparam amplitude_bp_5  = 1.0211e-01
.csparam frequency_bp_5  = 6.3007e+05
.csparam amplitude_bp_6  = 1.0209e-01
.csparam frequency_bp_6  = 6.9202e+05
.csparam amplitude_bp_7  = 1.0207e-01
.csparam frequency_bp_7  = 7.4295e+05
.csparam amplitude_bp_8  = 1.0203e-01
.csparam frequency_bp_8  = 8.1427e+05
.csparam amplitude_bp_9  = 1.0201e-01
.csparam frequency_bp_9  = 8.5660e+05
.csparam amplitude_bp_10 = 1.0199e-01
.csparam frequency_bp_10 = 8.9784e+05
.csparam amplitude_bp_11 = 1.0197e-01
.csparam frequency_bp_11 = 9.2275e+05
.csparam amplitude_bp_12 = 1.0196e-01
.csparam frequency_bp_12 = 9.4322e+05
.csparam amplitude_bp_13 = 1.0194e-01
.csparam frequency_bp_13 = 9.5680e+05
.csparam amplitude_bp_14 = 1.0193e-01
.csparam frequency_bp_14 = 9.7433e+05
.csparam amplitude_bp_15 = 1.0192e-01
.csparam frequency_bp_15 = 9.7947e+05
.csparam amplitude_notch_0  = 1.0376e-01
.csparam frequency_notch_0  = 1.0000e+07
.csparam amplitude_notch_1  = 1.0373e-01
.csparam frequency_notch_1  = 1.0000e+07
.csparam amplitude_notch_2  = 1.0370e-01
.csparam frequency_notch_2  = 1.0000e+07
.csparam amplitude_notch_3  = 1.0368e-01
.csparam frequency_notch_3  = 1.0000e+07
.csparam amplitude_notch_4  = 1.0366e-01
.csparam frequency_notch_4  = 1.0000e+07
.csparam amplitude_notch_5  = 1.0364e-01
.csparam frequency_notch_5  = 1.0000e+07
.csparam amplitude_notch_6  = 1.0361e-01
.csparam frequency_notch_6  = 1.0000e+07
.csparam amplitude_notch_7  = 1.0359e-01
.csparam frequency_notch_7  = 1.0000e+07
.csparam amplitude_notch_8  = 1.0357e-01
.csparam frequency_notch_8  = 1.0000e+07
.csparam amplitude_notch_9  = 1.0303e-01
.csparam frequency_notch_9  = 3.6835e+06
.csparam amplitude_notch_10 = 1.0149e-01
.csparam frequency_notch_10 = 3.4371e+06
.csparam amplitude_notch_11 = 1.0054e-01
.csparam frequency_notch_11 = 3.2560e+06
.csparam amplitude_notch_12 = 9.9422e-02
.csparam frequency_notch_12 = 2.9910e+06
.csparam amplitude_notch_13 = 9.8663e-02
.csparam frequency_notch_13 = 2.7563e+06
.csparam amplitude_notch_14 = 9.7590e-02
.csparam frequency_notch_14 = 2.2097e+06
.csparam amplitude_notch_15 = 9.6492e-02
.csparam frequency_notch_15 = 1.6125e+06
.csparam amplitude_ap_0  = 5.3483e-02
.csparam frequency_ap_0  = 1.0000e+05
.csparam amplitude_ap_1  = 5.5838e-02
.csparam frequency_ap_1  = 1.0296e+06
.csparam amplitude_ap_2  = 5.6032e-02
.csparam frequency_ap_2  = 1.0290e+06
.csparam amplitude_ap_3  = 5.6254e-02
.csparam frequency_ap_3  = 1.0286e+06
.csparam amplitude_ap_4  = 5.6477e-02
.csparam frequency_ap_4  = 1.0281e+06
.csparam amplitude_ap_5  = 5.6884e-02
.csparam frequency_ap_5  = 1.0276e+06
.csparam amplitude_ap_6  = 5.7318e-02
.csparam frequency_ap_6  = 1.0273e+06
.csparam amplitude_ap_7  = 5.7804e-02
.csparam frequency_ap_7  = 1.0269e+06
.csparam amplitude_ap_8  = 5.8725e-02
.csparam frequency_ap_8  = 1.0263e+06
.csparam amplitude_ap_9  = 5.9637e-02
.csparam frequency_ap_9  = 1.0261e+06
.csparam amplitude_ap_10 = 6.1150e-02
.csparam frequency_ap_10 = 1.0257e+06
.csparam amplitude_ap_11 = 6.2479e-02
.csparam frequency_ap_11 = 1.0255e+06
.csparam amplitude_ap_12 = 6.4932e-02
.csparam frequency_ap_12 = 1.0253e+06
.csparam amplitude_ap_13 = 6.7372e-02
.csparam frequency_ap_13 = 1.0251e+06
.csparam amplitude_ap_14 = 7.2248e-02
.csparam frequency_ap_14 = 1.0238e+06
.csparam amplitude_ap_15 = 7.7268e-02
.csparam frequency_ap_15 = 1.0214e+06
