* ==============================================================================
* tolvan_core.spice   Fleischer-Tow biquad of three OTRAs
* ==============================================================================

.subckt tolvan_core IN OUT BPO LPO VAF VAQ VB GA4A GB4A GA4B GB4B GA5 GB5 GA6 GB6
+ VCG VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* OTRAs
* ------------------------------------------------------------------------------

* lossy integrator
Xotra1  P1 N1 BPO  VCG VBN VBP VDD VSS  tolvan_otra
* middle amplifier
Xotra2  P2 N2 OUT  VCG VBN VBP VDD VSS  tolvan_otra
* integrator
Xotra3  P3 N3 LPO  VCG VBN VBP VDD VSS  tolvan_otra

* ------------------------------------------------------------------------------
* MOS-C pairs, half units
* ------------------------------------------------------------------------------

* R1, 2 G_F on VAQ, Q damping
XR1a    BPO P1 N1  VAQ  VB   VSS  tolvan_pair
XR1b    BPO P1 N1  VAQ  VB   VSS  tolvan_pair
XR1c    BPO P1 N1  VAQ  VB   VSS  tolvan_pair
XR1d    BPO P1 N1  VAQ  VB   VSS  tolvan_pair

* R2, G_F / 2, OUT to the integrator
XR2a    OUT P3 N3  VAF  VB   VSS  tolvan_pair

* R3, 2 G_F, four times R2 so the LP node swings Vin / 2Q
XR3a    LPO P1 N1  VAF  VB   VSS  tolvan_pair
XR3b    LPO P1 N1  VAF  VB   VSS  tolvan_pair
XR3c    LPO P1 N1  VAF  VB   VSS  tolvan_pair
XR3d    LPO P1 N1  VAF  VB   VSS  tolvan_pair

* R4A, 2 G_F on VAQ, switched
XR4Aa   IN  P1 N1  GA4A GB4A VSS  tolvan_pair
XR4Ab   IN  P1 N1  GA4A GB4A VSS  tolvan_pair
XR4Ac   IN  P1 N1  GA4A GB4A VSS  tolvan_pair
XR4Ad   IN  P1 N1  GA4A GB4A VSS  tolvan_pair

* R4B, 2 G_F on VAQ, switched, all-pass only
XR4Ba   IN  P1 N1  GA4B GB4B VSS  tolvan_pair
XR4Bb   IN  P1 N1  GA4B GB4B VSS  tolvan_pair
XR4Bc   IN  P1 N1  GA4B GB4B VSS  tolvan_pair
XR4Bd   IN  P1 N1  GA4B GB4B VSS  tolvan_pair

* R5, G_F / 2, switched, equal to R2 for unity LP gain
XR5a    IN  P3 N3  GA5  GB5  VSS  tolvan_pair

* R6, G_F, switched, equal to R8
XR6a    IN  P2 N2  GA6  GB6  VSS  tolvan_pair
XR6b    IN  P2 N2  GA6  GB6  VSS  tolvan_pair

* R7, G_F
XR7a    BPO P2 N2  VAF  VB   VSS  tolvan_pair
XR7b    BPO P2 N2  VAF  VB   VSS  tolvan_pair

* R8, G_F, feedback of the middle amplifier
XR8a    OUT P2 N2  VAF  VB   VSS  tolvan_pair
XR8b    OUT P2 N2  VAF  VB   VSS  tolvan_pair

* ------------------------------------------------------------------------------
* Integrating capacitors, 6 x 1.28 pF units each
* ------------------------------------------------------------------------------

* Top plate on the OTRA input, bottom plate on the low-impedance output.
* Each integrating OTRA adds about 2.7 pF of its own, so 7.7 pF here makes
* the 10 pF that the tuning range is set for.
XC1a    N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC1b    N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC1c    N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC1d    N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC1e    N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC1f    N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25

XC2a    N3 LPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC2b    N3 LPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC2c    N3 LPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC2d    N3 LPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC2e    N3 LPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25
XC2f    N3 LPO  sky130_fd_pr__cap_mim_m3_1  W=25 L=25

* ------------------------------------------------------------------------------
* Excess-phase correction of the middle amplifier
* ------------------------------------------------------------------------------

* The pair load of about 500 Ohm leaves the OTRA output stage with a gain
* near one, so OTRA2 lags as if loaded by about three times its Cc. Cp of
* 1.0 pF cancels part of that lag. From 1.4 pF up, OTRA2 oscillated near
* 18 MHz over part of a 200 mVpp cycle at typical, although its loop read
* 53 degrees at the quiescent point.
XCp     P2 OUT  sky130_fd_pr__cap_mim_m3_1  W=22 L=22

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------

Cw1     N1  VSS  40f
Cw2     P1  VSS  40f
Cw3     N2  VSS  30f
Cw4     P2  VSS  30f
Cw5     N3  VSS  30f
Cw6     P3  VSS  30f
Cw7     BPO VSS  60f
Cw8     OUT VSS  60f
Cw9     LPO VSS  40f
Cw10    IN  VSS  60f

.ends tolvan_core
