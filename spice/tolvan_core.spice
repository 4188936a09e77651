* ==============================================================================
* tolvan_core.spice   Fleischer-Tow biquad of three OTRAs
* ==============================================================================

.subckt tolvan_core IN OUT BPO LPO VAF VAQ VB GA1S GA4A GB4A GA4AS GA4B GB4B GA4BS
+ GA5 GB5 GA6 GB6 GA10 GB10 GA11 GB11 VCG VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* OTRAs
* ------------------------------------------------------------------------------

* lossy integrator
Xotra1  P1 N1 BPO  G1 VCG VBN VBP VDD VSS  tolvan_otra
* middle amplifier
Xotra2  P2 N2 OUT  G2 VCG VBN VBP VDD VSS  tolvan_otra
* integrator
Xotra3  P3 N3 LPO  G3 VCG VBN VBP VDD VSS  tolvan_otra

* ------------------------------------------------------------------------------
* Miller capacitors, 10 x 10 um MIM units of about 0.2 pF
* ------------------------------------------------------------------------------

* Integrators 0.4 pF. Cc (1 + 1/A), about 1 pF at typical, is counted into
* C1 and C2.
XCc1_1  G1  BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XCc1_2  G1  BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XCc3_1  G3  LPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XCc3_2  G3  LPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
* Middle amplifier 0.2 pF, since its lag at f0 grows with Cc (1 + 1/A)
XCc2_1  G2  OUT  sky130_fd_pr__cap_mim_m3_1  W=10 L=10

* ------------------------------------------------------------------------------
* MOS-C pairs, half units
* ------------------------------------------------------------------------------

* The input pairs R4A, R4B, R5 and R6 run A into P and B into N, which
* negates every transfer function. In LP mode OUT is then in phase with IN,
* and the even-order errors of R5 and R2 into OTRA3 cancel.

* R1, 2 G_F on VAQ, Q damping
XR1a    BPO P1 N1  VAQ  VB   VSS  tolvan_pair
XR1b    BPO P1 N1  VAQ  VB   VSS  tolvan_pair

* Half of R1, R4A and R4B is parked with both gates on VB for Q codes 8 to
* 15, so the Q string taps sit twice as high above VB there. Parked, a pair
* keeps its common-mode load, so f0 does not step between codes 7 and 8.
XR1Sa   BPO P1 N1  GA1S VB   VSS  tolvan_pair
XR1Sb   BPO P1 N1  GA1S VB   VSS  tolvan_pair

* R2, G_F / 2, OUT to the integrator
XR2a    OUT P3 N3  VAF  VB   VSS  tolvan_pair

* R3, 2 G_F, four times R2 so the LP node swings Vin / 2Q
XR3a    LPO P1 N1  VAF  VB   VSS  tolvan_pair
XR3b    LPO P1 N1  VAF  VB   VSS  tolvan_pair
XR3c    LPO P1 N1  VAF  VB   VSS  tolvan_pair
XR3d    LPO P1 N1  VAF  VB   VSS  tolvan_pair

* R9, both gates on VB, no differential conductance. It loads LPO as R1
* and R7 load BPO, so that OTRA1 and OTRA3 refer the same Miller
* capacitance to their inputs at every corner and Q stays as set.
XR9a    LPO P3 N3  VB   VB   VSS  tolvan_pair
XR9b    LPO P3 N3  VB   VB   VSS  tolvan_pair

* R4A, 2 G_F on VAQ, switched
XR4Aa   IN  N1 P1  GA4A GB4A VSS  tolvan_pair
XR4Ab   IN  N1 P1  GA4A GB4A VSS  tolvan_pair
XR4ASa  IN  N1 P1  GA4AS GB4A VSS tolvan_pair
XR4ASb  IN  N1 P1  GA4AS GB4A VSS tolvan_pair

* R4B, 2 G_F on VAQ, switched, all-pass only
XR4Ba   IN  N1 P1  GA4B GB4B VSS  tolvan_pair
XR4Bb   IN  N1 P1  GA4B GB4B VSS  tolvan_pair
XR4BSa  IN  N1 P1  GA4BS GB4B VSS tolvan_pair
XR4BSb  IN  N1 P1  GA4BS GB4B VSS tolvan_pair

* R5, G_F / 2, switched, equal to R2 for unity LP gain
XR5a    IN  N3 P3  GA5  GB5  VSS  tolvan_pair

* R6, G_F, switched, equal to R8
XR6a    IN  N2 P2  GA6  GB6  VSS  tolvan_pair
XR6b    IN  N2 P2  GA6  GB6  VSS  tolvan_pair

* R7, G_F
XR7a    BPO P2 N2  VAF  VB   VSS  tolvan_pair
XR7b    BPO P2 N2  VAF  VB   VSS  tolvan_pair

* R8, G_F, feedback of the middle amplifier
XR8a    OUT P2 N2  VAF  VB   VSS  tolvan_pair
XR8b    OUT P2 N2  VAF  VB   VSS  tolvan_pair

* ------------------------------------------------------------------------------
* Notch and all-pass corrections, lvt devices drawn as pairs
* ------------------------------------------------------------------------------

* The band-pass path carries a damping of about 0.13 G_F that does not
* follow the Q code, so the notch and the all-pass get a feed of their own
* from IN on VAF, in the sense of R4A. The 0.6 um devices give about 14%
* less than W/L suggests, so both units are sized on the filter.

* R10, notch and all-pass, 0.26 half unit: deepest notch at typical, Q code 7
XR10Aa  IN  GA10 P1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=5.7  ad=0.174 as=0.174 pd=1.78 ps=1.78
XR10Ab  IN  GA10 P1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=5.7  ad=0.174 as=0.174 pd=1.78 ps=1.78
XR10Ba  IN  GB10 N1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=5.7  ad=0.174 as=0.174 pd=1.78 ps=1.78
XR10Bb  IN  GB10 N1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=5.7  ad=0.174 as=0.174 pd=1.78 ps=1.78

* R11, all-pass only with R4B, 0.22 half unit: all-pass gain at f0 centred
* on 0 dB over the five corners at Q code 7
XR11Aa  IN  GA11 P1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=6.65 ad=0.174 as=0.174 pd=1.78 ps=1.78
XR11Ab  IN  GA11 P1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=6.65 ad=0.174 as=0.174 pd=1.78 ps=1.78
XR11Ba  IN  GB11 N1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=6.65 ad=0.174 as=0.174 pd=1.78 ps=1.78
XR11Bb  IN  GB11 N1  VSS  sky130_fd_pr__nfet_01v8_lvt W=0.6  L=6.65 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ------------------------------------------------------------------------------
* Integrating capacitors, 20 units each
* ------------------------------------------------------------------------------

* Top plate on the OTRA input, bottom plate on the low-impedance output.
* With the Miller capacitance of OTRA1 and OTRA3 referred to the input, each
* integrator holds about 6.2 pF.
XC1_1   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_2   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_3   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_4   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_5   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_6   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_7   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_8   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_9   N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_10  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_11  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_12  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_13  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_14  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_15  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_16  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_17  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_18  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_19  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC1_20  N1 BPO  sky130_fd_pr__cap_mim_m3_1  W=10 L=10

XC2_1   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_2   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_3   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_4   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_5   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_6   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_7   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_8   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_9   N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_10  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_11  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_12  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_13  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_14  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_15  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_16  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_17  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_18  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_19  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10
XC2_20  N3 C2B  sky130_fd_pr__cap_mim_m3_1  W=10 L=10

* ------------------------------------------------------------------------------
* Excess-phase correction
* ------------------------------------------------------------------------------

* About 5 kOhm in series with C2 gives the integrator a lead of w R C2, which
* grows with f0 as the OTRAs' own lag does. In series with C1 it would move
* f0 with the Q code.
XRlead  C2B LPO  VSS  sky130_fd_pr__res_high_po_1p41 l=20

* Cp on OTRA2 cancels part of the lag of its own Cc, and no more than Cc,
* to keep 45 degrees in its loop.

XCp_1   P2  OUT  sky130_fd_pr__cap_mim_m3_1  W=10 L=10

.ends tolvan_core
