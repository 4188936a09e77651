* ==============================================================================
* tolvan_otra.spice   Operational transresistance amplifier
* ==============================================================================

.subckt tolvan_otra P N Z VCG VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* Input sinks
* ------------------------------------------------------------------------------

* Poly sinks of about 4.3 kOhm. Their current follows VCM / R, which varies
* far less over the corners than IREF, and their noise is that of a resistor.
XRp    P     VSS   VSS        sky130_fd_pr__res_high_po_1p41 l=17
XRn    N     VSS   VSS        sky130_fd_pr__res_high_po_1p41 l=17

* ------------------------------------------------------------------------------
* Regulated common-gate inputs
* ------------------------------------------------------------------------------

* CG devices, short L for low gate capacitance on the booster output
XM1    d1    gp    P     VSS  sky130_fd_pr__nfet_01v8_lvt  w=30   l=0.25 ad=8.7  as=8.7  pd=60.58 ps=60.58
XM2    a     gn    N     VSS  sky130_fd_pr__nfet_01v8_lvt  w=30   l=0.25 ad=8.7  as=8.7  pd=60.58 ps=60.58

* Boosters in pairs of the replica size in tolvan_bias, so every bin and
* drain voltage matches and the inputs settle at VCM
XMb1a  gp    P     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb1b  gp    P     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb2a  gn    N     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb2b  gn    N     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
* Booster loads, mirrored from VCG
XMl1a  gp    VCG   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMl1b  gp    VCG   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMl2a  gn    VCG   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMl2b  gn    VCG   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Current mirror
* ------------------------------------------------------------------------------

* Low-voltage cascode mirror, W=160 for 0.8 V Vsg at 220 uA at ss cold
XMp1   c1    d1    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=160  l=1    ad=46.4 as=46.4 pd=320.58 ps=320.58
XMp2   c2    d1    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=160  l=1    ad=46.4 as=46.4 pd=320.58 ps=320.58
XMc1   d1    vcp   c1    VDD  sky130_fd_pr__pfet_01v8_lvt  w=160  l=0.5  ad=46.4 as=46.4 pd=320.58 ps=320.58
XMc2   a     vcp   c2    VDD  sky130_fd_pr__pfet_01v8_lvt  w=160  l=0.5  ad=46.4 as=46.4 pd=320.58 ps=320.58

* Cascode bias leaves about 0.15 V across XMp1 and XMp2
XMcb   vcp   vcp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=1    ad=0.44 as=0.44 pd=3.58  ps=3.58
XMcs   vcp   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Class-AB output
* ------------------------------------------------------------------------------

* Output pair, sized for 164 uA peak at ss cold
XMpo   Z     a     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=56   l=1.5  ad=16.24 as=16.24 pd=112.58 ps=112.58
XMno   Z     b     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58

* Floating class-AB control, XMpf in its own well
XMpf   b     vp2   a     a    sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMnf   a     vn2   b     VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsa   a     VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsb   b     VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58

* Translinear loops set the output quiescent current to about 3 x IREF/2
XDpa   pm    pm    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=18.7 l=1.5  ad=5.42 as=5.42 pd=37.98 ps=37.98
XDpb   vp2   vp2   pm    pm   sky130_fd_pr__pfet_01v8_lvt  w=10   l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
XMsp   vp2   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58

XMsn   vn2   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XDnb   vn2   vn2   nm    VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XDna   nm    nm    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=13.3 l=1    ad=3.86 as=3.86 pd=27.18 ps=27.18

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------

* Most of the Miller capacitance goes on the NMOS gate, so the integrator
* loops keep their margin against the slow booster at ss cold
XCca   Z     a                sky130_fd_pr__cap_mim_m3_1   w=6    l=6
XCcb   Z     b                sky130_fd_pr__cap_mim_m3_1   w=16   l=16

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwa    a     VSS   20f
Cwd    d1    VSS   20f
Cwz    Z     VSS   20f

.ends tolvan_otra
