Tolvan bias start-up from fast and slow supply ramps

* ==============================================================================
* startup.sp   Bias and signal-ground start-up from a supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_bias.spice
.include ../spice/tolvan_vcm.spice

* ------------------------------------------------------------------------------
* Fast ramp, 1 us
* ------------------------------------------------------------------------------

Vddf    vddf    0     pwl(0 0 1u {vdd})
Xbiasf  pdf vcmf vbreff idacf vcgf vbnf vbpf vddf 0  tolvan_bias
Xvcmf   vcmf vbnf vbpf vddf 0  tolvan_vcm
Ridacf  idacf   vbreff  16k
Rpdf    pdf     0       1k
Cvcmf   vcmf    0       10p

* ------------------------------------------------------------------------------
* Slow ramp, 200 us
* ------------------------------------------------------------------------------

Vdds    vdds    0     pwl(0 0 200u {vdd})
Xbiass  pds vcms vbrefs idacs vcgs vbns vbps vdds 0  tolvan_bias
Xvcms   vcms vbns vbps vdds 0  tolvan_vcm
Ridacs  idacs   vbrefs  16k
Rpds    pds     0       1k
Cvcms   vcms    0       10p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(vcmf) v(vcms) v(vddf) v(vdds)
.save @m.xbiasf.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbiass.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbiasf.xmt1a1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbiass.xmt1a1.msky130_fd_pr__nfet_01v8_lvt[id]

.tran 100n 260u 0 200n

.control
set num_threads=1
run
let ifast = 1e6*@m.xbiasf.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let islow = 1e6*@m.xbiass.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ibias_fast_ua find ifast at=250u
meas tran ibias_slow_ua find islow at=250u
meas tran vcm_fast_v find v(vcmf) at=250u
meas tran vcm_slow_v find v(vcms) at=250u
let ibias_ua = min(ibias_fast_ua, ibias_slow_ua)
echo "ibias_ua = $&ibias_ua"

* IDAC reference loop
let tfast = 2e6*@m.xbiasf.xmt1a1.msky130_fd_pr__nfet_01v8_lvt[id]
let tslow = 2e6*@m.xbiass.xmt1a1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran itrack_fast_ua find tfast at=250u
meas tran itrack_slow_ua find tslow at=250u

* time from the start of the fast ramp to 90 % of the loop current
let tfinal = tfast[length(tfast) - 1]
let tlevel = 0.9 * tfinal
meas tran itrack_t90_s when tfast=tlevel rise=1
let itrack_start_us = 1e6 * itrack_t90_s
echo "itrack_start_us = $&itrack_start_us"
.endc

.end
