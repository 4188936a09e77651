* ==============================================================================
* tolvan_vcm.spice   Signal ground at 0.309 x VDD
* ==============================================================================

* ------------------------------------------------------------------------------
* Open-loop amplifier
* ------------------------------------------------------------------------------
* The loop is closed in tolvan_vcm below, so that a bench can break it at INN
* with a probe. The fold drives a floating class-AB control (Xpab, Xnab)
* whose translinear loops set the output quiescent current.

.subckt tolvan_vcm_amp INP INN OUT VBN VBP VDD VSS

* bias sources and sinks
Xtail   tail  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      W=32   L=2    ad=9.28  as=9.28  pd=64.58  ps=64.58   $ 4 x IREF for input gm
Xs1     f1    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=10   L=2    ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 2.5 x IREF, half tail + fold
Xs2     f2    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=10   L=2    ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 2.5 x IREF, half tail + fold
Xcn1    cn1   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      W=4    L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.25 x IREF, series pair
Xcn2    vcn   VBP   cn1   VDD  sky130_fd_pr__pfet_01v8      W=4    L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
Xan1    an1   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      W=4    L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.25 x IREF, series pair
Xan2    vabn  VBP   an1   VDD  sky130_fd_pr__pfet_01v8      W=4    L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58
Xap1    vabp  VBN   ap1   VSS  sky130_fd_pr__nfet_01v8      W=2    L=2    ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 0.25 x IREF, series pair
Xap2    ap1   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=2    L=2    ad=0.58  as=0.58  pd=4.58   ps=4.58

* cascode gate
Xcnd    vcn   vcn   rcn   VSS  sky130_fd_pr__nfet_01v8      W=4    L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58    $ replica of a cascode
Rcn     rcn   VSS   VSS        sky130_fd_pr__res_high_po_0p35     L=92                                          $ 0.24 V of drain room for the fold sinks

* class-AB gate biases
Xanb    an2   an2   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 1/15 of the output sink
Xant    vabn  vabn  an2   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4    L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58    $ replica of Xnab
Xapt    ap2   ap2   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.35 ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1/15 of the output source
Xapb    vabp  vabp  ap2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    ad=2.9   as=2.9   pd=20.58  ps=20.58   $ replica of Xpab

* input pair
X1      f1    INN   tail  VDD  sky130_fd_pr__pfet_01v8_lvt  W=160  L=0.35 ad=46.4  as=46.4  pd=320.6  ps=320.6   $ weak inversion for gm per uA
X2      f2    INP   tail  VDD  sky130_fd_pr__pfet_01v8_lvt  W=160  L=0.35 ad=46.4  as=46.4  pd=320.6  ps=320.6   $ weak inversion for gm per uA

* cascodes and top mirror
Xc1     d3    vcn   f1    VSS  sky130_fd_pr__nfet_01v8      W=8    L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
Xc2     y     vcn   f2    VSS  sky130_fd_pr__nfet_01v8      W=8    L=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
X3      d3    d3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=20   L=1    ad=5.8   as=5.8   pd=40.58  ps=40.58   $ low Vdsat, x sits 0.17 V below VDD at ff_1v98_85
X4      x     d3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=20   L=1    ad=5.8   as=5.8   pd=40.58  ps=40.58   $ low Vdsat, x sits 0.17 V below VDD at ff_1v98_85

* floating class-AB control
Xpab    y     vabp  x     VDD  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
Xnab    x     vabn  y     VSS  sky130_fd_pr__nfet_01v8_lvt  W=4    L=1    ad=1.16  as=1.16  pd=8.58   ps=8.58

* output stage
* Short channels keep the gate capacitance at x and y small against the
* compensation capacitors, which sets the output impedance at 1 MHz.
Xpo     OUT   x     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=60   L=0.35 ad=17.4  as=17.4  pd=120.6  ps=120.6   $ 55 uA idle, 200 uA peak at ss_1v62_m40
Xno     OUT   y     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=15   L=0.15 ad=4.35  as=4.35  pd=30.58  ps=30.58   $ low Vt leaves vabn room for Xan2 at ss_1v62_m40

* compensation
Rzp     OUT   zp    VSS        sky130_fd_pr__res_high_po_0p35     L=29
Xccp    zp    x                sky130_fd_pr__cap_mim_m3_1   W=9    L=9
Rzn     OUT   zn    VSS        sky130_fd_pr__res_high_po_0p35     L=29
Xccn    zn    y                sky130_fd_pr__cap_mim_m3_1   W=9    L=9

* output damper
* The closed-loop output impedance is inductive (about 1.7 uH at typical)
* and resonates with the load capacitance near 40 MHz. Rdmp (about 200 Ohm)
* in series with 51 pF damps that resonance, and the loop then tolerates
* 1 fF to 10 pF. A plain decoupling capacitor here would resonate instead.
Rdmp    OUT   dmp   VSS        sky130_fd_pr__res_high_po_5p73     L=2.3
Xcd1    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd2    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd3    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd4    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd5    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd6    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd7    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd8    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd9    dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd10   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd11   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd12   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd13   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd14   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd15   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd16   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd17   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd18   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd19   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd20   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd21   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd22   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd23   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd24   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd25   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd26   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd27   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd28   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd29   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd30   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd31   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd32   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd33   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd34   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd35   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd36   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd37   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd38   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd39   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25
Xcd40   dmp   VSS              sky130_fd_pr__cap_mim_m3_1   W=25   L=25

* wire loads
Cwx     x     VSS   20f
Cwy     y     VSS   20f
Cwt     tail  VSS   20f

.ends tolvan_vcm_amp

* ------------------------------------------------------------------------------
* Signal ground
* ------------------------------------------------------------------------------

.subckt tolvan_vcm VCM VBN VBP VDD VSS

* divider
* Four of thirteen equal units give 0.3077 x VDD, and equal units keep the
* ratio free of contact resistance.
Rd1     VDD   d1    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd2     d1    d2    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd3     d2    d3    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd4     d3    d4    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd5     d4    d5    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd6     d5    d6    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd7     d6    d7    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd8     d7    d8    VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd9     d8    ref   VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd10    ref   d10   VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd11    d10   d11   VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd12    d11   d12   VSS   sky130_fd_pr__res_high_po_0p35  L=80
Rd13    d12   VSS   VSS   sky130_fd_pr__res_high_po_0p35  L=80
Xcref   ref   VSS         sky130_fd_pr__cap_mim_m3_1      W=30   L=30

* buffer
Xamp    ref   VCM   VCM   VBN   VBP   VDD   VSS   tolvan_vcm_amp

.ends tolvan_vcm
