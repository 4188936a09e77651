* ==============================================================================
* tolvan_bias.spice   Constant-gm reference, start-up and replica bias lines
* ==============================================================================

.subckt tolvan_bias PD VCM VBREF IDAC VCG VBN VBP VDD VSS

* ------------------------------------------------------------------------------
* PD inverter (PD is high while EN is low)
* ------------------------------------------------------------------------------

XMpdi  pdb   PD    VDD   VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMndi  pdb   PD    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* K = 4, so IREF = 1 / (2 un Cox (W/L) R^2), 10 uA at tt with XRs near 20 kOhm
XMn1   ny    ny    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMn2   nx    ny    ns    VSS  sky130_fd_pr__nfet_01v8_lvt  w=16   l=2    ad=4.64 as=4.64 pd=32.58 ps=32.58
XRs    ns    VSS   VSS        sky130_fd_pr__res_high_po_1p41 l=44
XMp1   nx    nx    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2   ny    nx    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* nst is held high by a weak pull-up until ny rises, and XMs1 pulls current
* from the PMOS diode into the NMOS diode. Once running, nst sits near VSS
* and XMs1 has a negative gate-source voltage.
XMs1   nx    nst   ny    VSS  sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58
XMs2   nst   PD    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=8    ad=0.12 as=0.12 pd=1.42  ps=1.42
XMs3   nst   ny    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Bias-off clamps
* ------------------------------------------------------------------------------

XMc1   nst   PD    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc2   ny    PD    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc3   nx    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMc4   VBN   PD    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc5   VBP   pdb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMc6   VCG   pdb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* VBN and VBP diodes
* ------------------------------------------------------------------------------

XMp3   VBN   nx    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbn   VBN   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMn3   VBP   ny    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58
XMbp   VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* IDAC reference
* ------------------------------------------------------------------------------

* A second beta multiplier, held in strong inversion so that its current
* follows 1 / (un Cox R^2) and the f0 taps follow 1 / (un Cox R). The main
* loop runs in moderate inversion and keeps the OTRA currents as they were.

* NMOS pair, K = 4, of 2/20 units two in series. M1 is 2/20 and M2 four
* times that, 160 and 640 um2 for about 0.4 % of IDAC. W/L and XRt set
* IDAC at each corner to what the f0 strings were drawn for, within 1.2 %
* except at ff_1v98_m40, which is 6 % low.
XMt1a1 ty    ty    t1a1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1a2 t1a1  ty    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1b1 ty    ty    t1b1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1b2 t1b1  ty    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2a1 tx    ty    t2a1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2a2 t2a1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2b1 tx    ty    t2b1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2b2 t2b1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2c1 tx    ty    t2c1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2c2 t2c1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2d1 tx    ty    t2d1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2d2 t2d1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2e1 tx    ty    t2e1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2e2 t2e1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2f1 tx    ty    t2f1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2f2 t2f1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2g1 tx    ty    t2g1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2g2 t2g1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2h1 tx    ty    t2h1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2h2 t2h1  ty    ts    VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XRt1   ts    rt1   VSS        sky130_fd_pr__res_high_po_1p41 l=56
XRt2   rt1   rt2   VSS        sky130_fd_pr__res_high_po_1p41 l=56
XRt3   rt2   rt3   VSS        sky130_fd_pr__res_high_po_1p41 l=56
XRt4   rt3   VSS   VSS        sky130_fd_pr__res_high_po_1p41 l=56

* PMOS mirror. The loop multiplies its ratio error by about 3, so it is
* pfet_01v8 for the lower threshold mismatch and 3456 um2 a side. Its
* threshold reaches 1.17 V at ss_1v62_m40, which leaves it near weak
* inversion, and only area reduces the error there.
XMtp1a tx    tx    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=12   ad=41.76 as=41.76 pd=288.58 ps=288.58
XMtp1b tx    tx    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=12   ad=41.76 as=41.76 pd=288.58 ps=288.58
XMtp2a ty    tx    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=12   ad=41.76 as=41.76 pd=288.58 ps=288.58
XMtp2b ty    tx    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=12   ad=41.76 as=41.76 pd=288.58 ps=288.58

* start-up. The mirror gates hold about 60 pF, so tst switches a sink of
* three times IREF onto tx until ty reaches the lvt threshold. A device
* from tx to ty, as in the main loop, ties the two nodes together and can
* hold this loop below its operating point.
XMts2  tst   PD    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=8    ad=0.12 as=0.12 pd=1.42  ps=1.42
XMts3  tst   ty    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMts4  tx    tst   tsk   VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
XMts5  tsk   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=12   l=2    ad=3.48 as=3.48 pd=24.58 ps=24.58

* bias-off clamps
XMc7   tx    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMc8   ty    PD    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc9   tst   PD    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc10  td    pdb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* copy of XMt1
XMtca1 td    ty    tca1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtca2 tca1  ty    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtcb1 td    ty    tcb1  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtcb2 tcb1  ty    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=20   ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, twice the copy. A separate diode lets these run at low overdrive
* for 0.15 V of compliance at ss_1v62_85, away from the loop's mirror.
XMtd1  td    td    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=4    ad=41.76 as=41.76 pd=288.58 ps=288.58
XMtd2  td    td    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=4    ad=41.76 as=41.76 pd=288.58 ps=288.58
XMto1  IDAC  td    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=4    ad=41.76 as=41.76 pd=288.58 ps=288.58
XMto2  IDAC  td    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=4    ad=41.76 as=41.76 pd=288.58 ps=288.58
XMto3  IDAC  td    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=4    ad=41.76 as=41.76 pd=288.58 ps=288.58
XMto4  IDAC  td    VDD   VDD  sky130_fd_pr__pfet_01v8      w=144  l=4    ad=41.76 as=41.76 pd=288.58 ps=288.58

* ------------------------------------------------------------------------------
* VBREF replica
* ------------------------------------------------------------------------------

* VBREF = VCM + Vgs of a regular nfet_01v8 + IREF x XRm. The regular device
* sits about 0.165 V above the pair's lvt threshold at every corner, which
* holds most of the margin without a temperature slope. The rest comes from
* XRm, which is PTAT, so the margin is least at ss_1v62_m40.
XMpr   VBREF VBP   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XRm    VBREF nrg   VSS        sky130_fd_pr__res_high_po_0p35 l=49
XMrg   nrg   nrg   VCM   VSS  sky130_fd_pr__nfet_01v8      w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* VCG booster replica
* ------------------------------------------------------------------------------

* A copy of one OTRA booster and its load, with the gate at VCM. XMrf closes
* a loop on VCG that holds nrd near the booster drain voltage in the OTRA, so
* drain-induced threshold shifts cancel. XCrd sets the dominant pole.
XMrb   nrd   VCM   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrl   nrd   VCG   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMrf   VDD   nrd   VCG   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrs   VCG   VBN   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XCrd   nrd   VSS              sky130_fd_pr__cap_mim_m3_1   w=25   l=25

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwvbn  VBN   VSS   20f
Cwvbp  VBP   VSS   20f
Cwvcg  VCG   VSS   20f

.ends tolvan_bias
