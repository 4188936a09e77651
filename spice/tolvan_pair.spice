* ==============================================================================
* tolvan_pair.spice   MOS-C resistor half unit, triode lvt pair
* ==============================================================================

.subckt tolvan_pair D P N GA GB VSS

* ------------------------------------------------------------------------------
* Matched triode devices
* ------------------------------------------------------------------------------

* W/L 1.0 and W*L 16 um2. Two in parallel make the F unit, which gives
* 1 MHz at the middle code with about 0.12 V of VA - VB.
XMA  D  GA  N  VSS  sky130_fd_pr__nfet_01v8_lvt  W=4  L=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMB  D  GB  P  VSS  sky130_fd_pr__nfet_01v8_lvt  W=4  L=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends tolvan_pair
