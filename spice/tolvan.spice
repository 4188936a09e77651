* ==============================================================================
* tolvan.spice   Tolvan tunable biquad, top level
* ==============================================================================

.subckt tolvan IN OUT VCM EN MODE_2 MODE_1 MODE_0 F0_4 F0_3 F0_2 F0_1 F0_0
+ Q_3 Q_2 Q_1 Q_0 VDD VSS

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

Xctrl   EN MODE_2 MODE_1 MODE_0 F0_4 F0_3 F0_2 F0_1 F0_0 Q_3 Q_2 Q_1 Q_0
+       PD ON4A ON4A_B ON4B ON4B_B ON5 ON5_B ON6 ON6_B ON10 ON10_B
+       FS4 FS3 FS2 FS1 FS0 FSB4 FSB3 FSB2 FSB1 FSB0
+       QS3 QS2 QS1 QS0 QSB3 QSB2 QSB1 QSB0 VDD VSS  tolvan_ctrl

* ------------------------------------------------------------------------------
* Bias and signal ground
* ------------------------------------------------------------------------------

Xbias   PD VCM VBREF IDAC VCG VBN VBP VDD VSS  tolvan_bias
Xvcm    VCM VBN VBP VDD VSS  tolvan_vcm

* ------------------------------------------------------------------------------
* Tuning DACs and gate-line buffers
* ------------------------------------------------------------------------------

Xdacf   IDAC VB FS4 FS3 FS2 FS1 FS0 FSB4 FSB3 FSB2 FSB1 FSB0 TAPF VDD VSS  tolvan_dac_f0
Xdacq   VAF VB QS3 QS2 QS1 QS0 QSB3 QSB2 QSB1 QSB0 TAPQ VDD VSS  tolvan_dac_q

Xbufb   VBREF VB  VBN VDD VSS  tolvan_buffer
Xbuff   TAPF  VAF VBN VDD VSS  tolvan_buffer
Xbufq   TAPQ  VAQ VBN VDD VSS  tolvan_buffer

* ------------------------------------------------------------------------------
* Mode switches and filter core
* ------------------------------------------------------------------------------

Xmodesw ON4A ON4A_B ON4B ON4B_B ON5 ON5_B ON6 ON6_B ON10 ON10_B QS3 QSB3 VAF VAQ VB
+       GA1S GA4A GB4A GA4AS GA4B GB4B GA4BS GA5 GB5 GA6 GB6 GA10 GB10 GA11 GB11
+       VDD VSS  tolvan_modesw

Xcore   IN OUT BPO LPO VAF VAQ VB GA1S GA4A GB4A GA4AS GA4B GB4B GA4BS
+       GA5 GB5 GA6 GB6 GA10 GB10 GA11 GB11 VCG VBN VBP VDD VSS  tolvan_core

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------

Cw1     VB   VSS  150f
Cw2     VAF  VSS  150f
Cw3     VAQ  VSS  100f
Cw4     VCM  VSS  150f
Cw5     TAPF VSS  50f
Cw6     TAPQ VSS  50f
Cw7     VBREF VSS 30f
Cw8     VCG  VSS  100f

.ends tolvan
