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
Xtail   tail  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      W=8    L=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 1 x IREF
Xs1     f1    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1 x IREF
Xs2     f2    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1 x IREF
Xcn1    cn1   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      W=8    L=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.45 x IREF, series pair
Xcn2    vcn   VBP   cn1   VDD  sky130_fd_pr__pfet_01v8      W=8    L=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
Xan1    an1   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      W=8    L=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.45 x IREF, series pair
Xan2    vabn  VBP   an1   VDD  sky130_fd_pr__pfet_01v8      W=8    L=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
Xap1    vabp  VBN   ap1   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.45 x IREF, series pair
Xap2    ap1   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58

* cascode gate
Xcnd    vcn   vcn   rcn   VSS  sky130_fd_pr__nfet_01v8      W=8    L=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ replica of a cascode
Rcn     rcn   VSS   VSS        sky130_fd_pr__res_high_po_0p35     L=46                                          $ 0.25 V of drain room for the fold sinks

* class-AB gate biases
Xanb    an2   an2   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1/5 of the output sink
Xant    vabn  vabn  an2   VSS  sky130_fd_pr__nfet_01v8_lvt  W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ replica of Xnab
Xapt    ap2   ap2   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=16   L=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58   $ 1/5 of the output source
Xapb    vabp  vabp  ap2   VDD  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1   ad=2.9   as=2.9   pd=20.58  ps=20.58   $ replica of Xpab

* input pair
X1      f1    INN   tail  VDD  sky130_fd_pr__pfet_01v8_lvt  W=40   L=1   ad=11.6  as=11.6  pd=80.58  ps=80.58   $ low Vt leaves the tail 0.4 V at 1.62 V
X2      f2    INP   tail  VDD  sky130_fd_pr__pfet_01v8_lvt  W=40   L=1   ad=11.6  as=11.6  pd=80.58  ps=80.58   $ low Vt leaves the tail 0.4 V at 1.62 V

* cascodes and top mirror
Xc1     d3    vcn   f1    VSS  sky130_fd_pr__nfet_01v8      W=8    L=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
Xc2     y     vcn   f2    VSS  sky130_fd_pr__nfet_01v8      W=8    L=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
X3      d3    d3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=20   L=2   ad=5.8   as=5.8   pd=40.58  ps=40.58   $ low Vt keeps the cascodes saturated
X4      x     d3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=20   L=2   ad=5.8   as=5.8   pd=40.58  ps=40.58   $ low Vt keeps the cascodes saturated

* floating class-AB control
Xpab    y     vabp  x     VDD  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1   ad=2.9   as=2.9   pd=20.58  ps=20.58
Xnab    x     vabn  y     VSS  sky130_fd_pr__nfet_01v8_lvt  W=4    L=1   ad=1.16  as=1.16  pd=8.58   ps=8.58

* output stage
Xpo     OUT   x     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=80   L=0.5 ad=23.2  as=23.2  pd=160.6  ps=160.6   $ 200 uA peak at ss_1v62_m40
Xno     OUT   y     VSS   VSS  sky130_fd_pr__nfet_01v8      W=20   L=0.5 ad=5.8   as=5.8   pd=40.58  ps=40.58   $ 200 uA peak at ss_1v62_m40

* compensation
Rzp     OUT   zp    VSS        sky130_fd_pr__res_high_po_0p35     L=14
Xccp    zp    x                sky130_fd_pr__cap_mim_m3_1   W=14   L=14
Rzn     OUT   zn    VSS        sky130_fd_pr__res_high_po_0p35     L=14
Xccn    zn    y                sky130_fd_pr__cap_mim_m3_1   W=14   L=14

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
Rd1     VDD   d1    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd2     d1    d2    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd3     d2    d3    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd4     d3    d4    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd5     d4    d5    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd6     d5    d6    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd7     d6    d7    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd8     d7    d8    VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd9     d8    ref   VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd10    ref   d10   VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd11    d10   d11   VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd12    d11   d12   VSS   sky130_fd_pr__res_high_po_0p35  L=40
Rd13    d12   VSS   VSS   sky130_fd_pr__res_high_po_0p35  L=40
Xcref   ref   VSS         sky130_fd_pr__cap_mim_m3_1      W=30   L=30

* buffer
Xamp    ref   VCM   VCM   VBN   VBP   VDD   VSS   tolvan_vcm_amp

.ends tolvan_vcm
