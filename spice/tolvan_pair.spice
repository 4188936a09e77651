* ==============================================================================
* tolvan_pair.spice   MOS-C resistor half unit, triode lvt pair
* ==============================================================================

.subckt tolvan_pair D P N GA GB VSS

* ------------------------------------------------------------------------------
* Matched triode devices
* ------------------------------------------------------------------------------

* W/L 0.70 and W*L 15.5 um2, so two in parallel make the F unit of DR8
XMA  D  GA  N  VSS  sky130_fd_pr__nfet_01v8_lvt  W=3.3  L=4.7  ad=0.957  as=0.957  pd=7.18  ps=7.18
XMB  D  GB  P  VSS  sky130_fd_pr__nfet_01v8_lvt  W=3.3  L=4.7  ad=0.957  as=0.957  pd=7.18  ps=7.18

.ends tolvan_pair
