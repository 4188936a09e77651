* ==============================================================================
* tolvan_buffer.spice   Unity-gain reference line buffer
* ==============================================================================

* ------------------------------------------------------------------------------
* Open-loop amplifier
* ------------------------------------------------------------------------------
* The loop is closed in tolvan_buffer below, so that a bench can break it at
* INN with a probe. INP drives the output-branch side of the fold.

.subckt tolvan_buffer_amp INP INN OUT VBN VDD VSS

* bias sinks
* Fractional sinks are series stacks of the W=4 L=2 unit, because a single
* W=1 device misses its ratio by up to 20 percent over the corners.
Xtail1  tail  VBN   tl1   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.45 x IREF
Xtail2  tl1   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbp1    vpb   VBN   bp1   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.21 x IREF
Xbp2    bp1   VBN   bp2   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbp3    bp2   VBN   bp3   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbp4    bp3   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbc1    vpc   VBN   bc1   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.21 x IREF
Xbc2    bc1   VBN   bc2   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbc3    bc2   VBN   bc3   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbc4    bc3   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbo1    vpo   VBN   bo1   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.21 x IREF
Xbo2    bo1   VBN   bo2   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbo3    bo2   VBN   bo3   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
Xbo4    bo3   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=2   ad=1.16  as=1.16  pd=8.58   ps=8.58

* PMOS gate biases
Xpb     vpb   vpb   VDD   VDD  sky130_fd_pr__pfet_01v8      W=12   L=12  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ half of a fold source
Rcas    VDD   pcs   VSS        sky130_fd_pr__res_high_po_0p35     L=147                                         $ 0.4 V of drain room for the fold sources
Xpc     vpc   vpc   pcs   VDD  sky130_fd_pr__pfet_01v8_lvt  W=8    L=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ replica of a cascode
Xpo     vpo   vpo   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1   ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 1/17 of the output source

* input pair
X1      f1    INN   tail  VSS  sky130_fd_pr__nfet_01v8      W=80   L=2   ad=23.2  as=23.2  pd=160.6  ps=160.6   $ area for 0.4 mV offset sigma
X2      f2    INP   tail  VSS  sky130_fd_pr__nfet_01v8      W=80   L=2   ad=23.2  as=23.2  pd=160.6  ps=160.6   $ area for 0.4 mV offset sigma

* fold sources and cascodes
Xp1     f1    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8      W=24   L=12  ad=6.96  as=6.96  pd=48.58  ps=48.58   $ low gm and large area for offset
Xp2     f2    vpb   VDD   VDD  sky130_fd_pr__pfet_01v8      W=24   L=12  ad=6.96  as=6.96  pd=48.58  ps=48.58   $ low gm and large area for offset
Xc1     d3    vpc   f1    VDD  sky130_fd_pr__pfet_01v8_lvt  W=8    L=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ low Vt keeps vpc above the sinks at 1.62 V
Xc2     y     vpc   f2    VDD  sky130_fd_pr__pfet_01v8_lvt  W=8    L=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ low Vt keeps vpc above the sinks at 1.62 V

* bottom mirror
X3      d3    d3    VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=10  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ high Vov for a small offset share
X4      y     d3    VSS   VSS  sky130_fd_pr__nfet_01v8      W=4    L=10  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ high Vov for a small offset share

* output stage
X5      OUT   y     VSS   VSS  sky130_fd_pr__nfet_01v8      W=10   L=1   ad=2.9   as=2.9   pd=20.58  ps=20.58   $ sinks the f0 string current
X6      OUT   vpo   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  W=170  L=1   ad=49.3  as=49.3  pd=340.6  ps=340.6   $ 36 uA, low Vov to reach VDD - 0.1 V

* compensation
Rz      OUT   z     VSS        sky130_fd_pr__res_high_po_0p35     L=12
Xcc     z     y                sky130_fd_pr__cap_mim_m3_1   W=40   L=40

* wire loads
Cwy     y     VSS   20f
Cwf1    f1    VSS   20f
Cwf2    f2    VSS   20f
Cwt     tail  VSS   20f

.ends tolvan_buffer_amp

* ------------------------------------------------------------------------------
* Unity-gain buffer
* ------------------------------------------------------------------------------

.subckt tolvan_buffer INP OUT VBN VDD VSS
Xamp    INP   OUT   OUT   VBN   VDD   VSS   tolvan_buffer_amp
.ends tolvan_buffer
