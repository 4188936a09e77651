* ==============================================================================
* tolvan_pair.spice   MOS-C resistor half unit, triode lvt pair
* ==============================================================================

.subckt tolvan_pair D P N GA GB VSS

* ------------------------------------------------------------------------------
* Matched triode devices
* ------------------------------------------------------------------------------

* W/L 0.7, so the F unit (two in parallel) has W/L 1.4 and W*L 50 um2. It
* gives 1 MHz on 6.3 pF with about 0.105 V of VA - VB at tt, which leaves
* the top f0 code inside the IDAC compliance at ss_1v62_85.
XMA  D  GA  N  VSS  sky130_fd_pr__nfet_01v8_lvt  W=4.2  L=6  ad=1.218  as=1.218  pd=8.98  ps=8.98
XMB  D  GB  P  VSS  sky130_fd_pr__nfet_01v8_lvt  W=4.2  L=6  ad=1.218  as=1.218  pd=8.98  ps=8.98

.ends tolvan_pair
