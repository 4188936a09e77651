* ==============================================================================
* tolvan_otra.spice   Operational transresistance amplifier
* ==============================================================================

.subckt tolvan_otra P N Z G VCG VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* Input sinks
* ------------------------------------------------------------------------------

* Poly sinks of about 4.4 kOhm, 104 uA at ss_1v62_m40. Their current follows
* VCM / R, which varies far less over the corners than IREF, and their noise
* is that of a resistor. A 2.85 um body of four times the area cut their
* mismatch from 0.54 to 0.25 uA, but its capacitance on P and N raised the
* band-pass Q at ss_1v62_m40 past its limit. The current can't fall,
* because the common-gate gm holds the input resonance.
XRp    P     VSS   VSS        sky130_fd_pr__res_high_po_1p41 l=17.7
XRn    N     VSS   VSS        sky130_fd_pr__res_high_po_1p41 l=17.7

* ------------------------------------------------------------------------------
* Regulated common-gate inputs
* ------------------------------------------------------------------------------

* CG devices, small gate for a fast booster, L=0.3 for drain resistance on a
XM1    d1    gp    P     VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.3  ad=4.06  as=4.06  pd=28.58  ps=28.58
XM2    a     gn    N     VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.3  ad=4.06  as=4.06  pd=28.58  ps=28.58

* Boosters of the replica size in tolvan_bias, so the inputs settle at VCM
XMb1   gp    P     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5    l=2    ad=1.45  as=1.45  pd=10.58  ps=10.58
XMb2   gn    N     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5    l=2    ad=1.45  as=1.45  pd=10.58  ps=10.58
* Booster loads, mirrored from VCG
XMl1   gp    VCG   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMl2   gn    VCG   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Current mirror
* ------------------------------------------------------------------------------

* Mirror and cascode pairs, 16 fingers each with shared drains. L is kept
* at 1 because at L=2 the mirror pole passes the pairs' even-order
* common-mode current to the output (HD2 -47.5 dBc at ss_1v62_m40), though
* it halves the ratio error. The cascodes are short because L=0.35 lowers
* the threshold by about 0.1 V, which the booster needs for headroom at ss
* cold and the mirror output at ff hot.
XMp1   c1    d1    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=320  l=1    ad=46.4  as=46.4  pd=324.64 ps=324.64
XMp2   c2    d1    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=320  l=1    ad=46.4  as=46.4  pd=324.64 ps=324.64
XMc1   d1    vcp   c1    VDD  sky130_fd_pr__pfet_01v8_lvt  w=448  l=0.35 ad=64.96 as=64.96 pd=452.64 ps=452.64
XMc2   a     gb    c2    VDD  sky130_fd_pr__pfet_01v8_lvt  w=448  l=0.35 ad=64.96 as=64.96 pd=452.64 ps=452.64

* Cascode bias, 0.24 to 0.32 V across XMp1 from ss cold to ff hot
XMcb   vcp   vcp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42
XMcs   vcp   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1.6  l=4    ad=0.46  as=0.46  pd=3.78   ps=3.78

* Booster of XMc2, holds c2 at c1
* Standard-threshold inputs, whose body effect keeps their sources below the
* gate of XMc2 at ss cold.
XMgx1  gd1   c1    gs    VSS  sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMgx2  gb    c2    gs    VSS  sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMgt   gs    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.8  l=2    ad=0.23  as=0.23  pd=2.18   ps=2.18
XMgl1  gd1   gd1   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMgl2  gb    gd1   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Class-AB output
* ------------------------------------------------------------------------------

* Output pair, 1.5 times the first cut, for output-stage gain into the pair
* load at cold
XMpo   Z     a     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=55.5 l=1    ad=16.1  as=16.1  pd=111.6  ps=111.6
XMno   Z     G     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=60   l=1    ad=17.4  as=17.4  pd=120.6  ps=120.6

* Floating class-AB control, XMpf in its own well
XMpf   G     vp2   a     a    sky130_fd_pr__pfet_01v8_lvt  w=10.7 l=0.5  ad=3.1   as=3.1   pd=21.98  ps=21.98
XMnf   a     vn2   G     VSS  sky130_fd_pr__nfet_01v8_lvt  w=4.3  l=0.5  ad=1.25  as=1.25  pd=9.18   ps=9.18

* Floating-control current, about 3.5 uA
* XMsa feeds c2, where the boosted cascode hides its drain resistance from a,
* and XMsb draws the same current from G through the cascode XMsc. Both copy
* XMsp through XDpa, so they cancel to within mirror matching.
XMsa   c2    pm    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=15   l=1.5  ad=4.35  as=4.35  pd=30.58  ps=30.58
XMsb   bc    nm    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=10.6 l=1    ad=3.07  as=3.07  pd=21.78  ps=21.78
XMsc   G     VBN   bc    VSS  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58

* Translinear loops set the output quiescent current to about 2.5 x IREF
XDpa   pm    pm    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8.5  l=1.5  ad=2.47  as=2.47  pd=17.58  ps=17.58
XDpb   vp2   vp2   pm    pm   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMsp   vp2   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1.6  l=4    ad=0.46  as=0.46  pd=3.78   ps=3.78

XMsn   vn2   pm    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8.5  l=1.5  ad=2.47  as=2.47  pd=17.58  ps=17.58
XDnb   vn2   vn2   nm    VSS  sky130_fd_pr__nfet_01v8_lvt  w=3.2  l=0.5  ad=0.93  as=0.93  pd=6.98   ps=6.98
XDna   nm    nm    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=6    l=1    ad=1.74  as=1.74  pd=12.58  ps=12.58

.ends tolvan_otra
