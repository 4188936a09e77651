Tolvan f0 and Q string DACs, tap levels and settling

* ==============================================================================
* dac.sp   f0 and Q string taps and switch trees
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_dac_f0.spice
.include ../spice/tolvan_dac_q.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param idac  = 10.8u
.param vbref = 1.25
.param vafq  = 0.2
.param rsel  = 200

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vvb    vbs    0      {vbref}
Rvb    vbs    vb     10
Vaf    vaf    vb     {vafq}
Vaf2   vaf2   vb     {vafq}

* IDAC has no compliance limit here, so the top taps show the string alone
Iidac1 0      idac1  {idac}
Iidac2 0      idac2  {idac}

* ------------------------------------------------------------------------------
* Static selects, stepped through every code
* ------------------------------------------------------------------------------

Vfs4   fs4    0      0
Vfs3   fs3    0      0
Vfs2   fs2    0      0
Vfs1   fs1    0      0
Vfs0   fs0    0      0
Vfb4   fb4    0      {vdd}
Vfb3   fb3    0      {vdd}
Vfb2   fb2    0      {vdd}
Vfb1   fb1    0      {vdd}
Vfb0   fb0    0      {vdd}

Vqs3   qs3    0      0
Vqs2   qs2    0      0
Vqs1   qs1    0      0
Vqs0   qs0    0      0
Vqb3   qb3    0      {vdd}
Vqb2   qb2    0      {vdd}
Vqb1   qb1    0      {vdd}
Vqb0   qb0    0      {vdd}

* ------------------------------------------------------------------------------
* Stepped selects, f0 code 15 to 16 and back, Q code 7 to 8 and back
* The Q tree takes bit 4 of the f0 step as its bit 3
* ------------------------------------------------------------------------------

Vup    up     0      pulse(0 {vdd} 100n 1n 1n 500n 1200n)
Vdn    dn     0      pulse({vdd} 0 100n 1n 1n 500n 1200n)
Rfs4   up     ts4    {rsel}
Rfs3   dn     ts3    {rsel}
Rfs2   dn     ts2    {rsel}
Rfs1   dn     ts1    {rsel}
Rfs0   dn     ts0    {rsel}
Rfb4   dn     tb4    {rsel}
Rfb3   up     tb3    {rsel}
Rfb2   up     tb2    {rsel}
Rfb1   up     tb1    {rsel}
Rfb0   up     tb0    {rsel}

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

X1     idac1  vb     fs4 fs3 fs2 fs1 fs0  fb4 fb3 fb2 fb1 fb0  tapf1  vdd  0  tolvan_dac_f0
X2     vaf    vb     qs3 qs2 qs1 qs0  qb3 qb2 qb1 qb0          tapq1  vdd  0  tolvan_dac_q
X3     idac2  vb     ts4 ts3 ts2 ts1 ts0  tb4 tb3 tb2 tb1 tb0  tapf2  vdd  0  tolvan_dac_f0
X4     vaf2   vb     ts4 ts2 ts1 ts0  tb4 tb2 tb1 tb0          tapq2  vdd  0  tolvan_dac_q

* Buffer input loads
Cf1    tapf1  0      0.5p
Cq1    tapq1  0      0.5p
Cf2    tapf2  0      0.5p
Cq2    tapq2  0      0.5p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set noaskquit
save v(tapf1) v(tapq1) v(tapf2) v(tapq2) v(vb) v(vaf) i(Vaf) i(Vdd)
let vsup  = @vdd[dc]
let dvf   = vector(32)
let aq    = vector(16)
let iq    = vector(2)
compose qtable values 0.5 0.55 0.6 0.65 0.707 0.8 0.9 1.0 1.2 1.4 1.7 2.0 2.5 3.0 4.0 5.0
* half of R1 is parked from code 8, so those taps sit twice as high
compose qgain values 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2

* every f0 code
let code = 0
while code < 32
  let hi4 = vsup * (floor(code / 16) - 2 * floor(code / 32))
  let hi3 = vsup * (floor(code / 8) - 2 * floor(code / 16))
  let hi2 = vsup * (floor(code / 4) - 2 * floor(code / 8))
  let hi1 = vsup * (floor(code / 2) - 2 * floor(code / 4))
  let hi0 = vsup * (code - 2 * floor(code / 2))
  let lo4 = vsup - hi4
  let lo3 = vsup - hi3
  let lo2 = vsup - hi2
  let lo1 = vsup - hi1
  let lo0 = vsup - hi0
  alter Vfs4 dc = $&hi4
  alter Vfs3 dc = $&hi3
  alter Vfs2 dc = $&hi2
  alter Vfs1 dc = $&hi1
  alter Vfs0 dc = $&hi0
  alter Vfb4 dc = $&lo4
  alter Vfb3 dc = $&lo3
  alter Vfb2 dc = $&lo2
  alter Vfb1 dc = $&lo1
  alter Vfb0 dc = $&lo0
  op
  let dvf[code] = v(tapf1) - v(vb)
  destroy
  let code = code + 1
end

* every Q code
let code = 0
while code < 16
  let hi3 = vsup * (floor(code / 8) - 2 * floor(code / 16))
  let hi2 = vsup * (floor(code / 4) - 2 * floor(code / 8))
  let hi1 = vsup * (floor(code / 2) - 2 * floor(code / 4))
  let hi0 = vsup * (code - 2 * floor(code / 2))
  let lo3 = vsup - hi3
  let lo2 = vsup - hi2
  let lo1 = vsup - hi1
  let lo0 = vsup - hi0
  alter Vqs3 dc = $&hi3
  alter Vqs2 dc = $&hi2
  alter Vqs1 dc = $&hi1
  alter Vqs0 dc = $&hi0
  alter Vqb3 dc = $&lo3
  alter Vqb2 dc = $&lo2
  alter Vqb1 dc = $&lo1
  alter Vqb0 dc = $&lo0
  op
  let aq[code] = (v(tapq1) - v(vb)) / (v(vaf) - v(vb))
  let iq[0] = abs(i(Vaf))
  let iq[1] = -i(Vdd)
  destroy
  let code = code + 1
end

* f0 taps and steps
let dv0_mv  = dvf[0] * 1e3
let dv16_mv = dvf[16] * 1e3
let dv31_mv = dvf[31] * 1e3
let steps   = (dvf[1,31] / dvf[0,30] - 1) * 100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
echo "dv0_mv = $&dv0_mv"
echo "dv16_mv = $&dv16_mv"
echo "dv31_mv = $&dv31_mv"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"

* Q ratios
let a0  = aq[0]
let a7  = aq[7]
let a15 = aq[15]
let q_err_max_pct = vecmax(abs(0.5 * qgain / aq / qtable - 1)) * 100
let q_string_ua   = iq[0] * 1e6
let vaq_min_mv    = dv0_mv * a15
echo "a0 = $&a0"
echo "a7 = $&a7"
echo "a15 = $&a15"
echo "q_err_max_pct = $&q_err_max_pct"
echo "q_string_ua = $&q_string_ua"
echo "vaq_min_mv = $&vaq_min_mv"

* VDD draws only leakage, here of all four DACs
let idd_leak_na = iq[1] * 1e9
echo "idd_leak_na = $&idd_leak_na"

* settling after a code step, to 1 mV
tran 0.2n 1150n
meas tran tapf_up_v  find v(tapf2) at=590n
meas tran tapq_up_v  find v(tapq2) at=590n
meas tran tapf_dn_v  find v(tapf2) at=1140n
meas tran tapq_dn_v  find v(tapq2) at=1140n
let errf_up = abs(v(tapf2) - tapf_up_v)
let errq_up = abs(v(tapq2) - tapq_up_v)
let errf_dn = abs(v(tapf2) - tapf_dn_v)
let errq_dn = abs(v(tapq2) - tapq_dn_v)
meas tran t_f0_up_s when errf_up=1m cross=last from=100n to=590n
meas tran t_q_up_s when errq_up=1m cross=last from=100n to=590n
meas tran t_f0_dn_s when errf_dn=1m cross=last from=601n to=1140n
meas tran t_q_dn_s when errq_dn=1m cross=last from=601n to=1140n
compose settle_f0 values t_f0_up_s-100n t_f0_dn_s-601n
compose settle_q  values t_q_up_s-100n t_q_dn_s-601n
let settle_f0_ns = vecmax(settle_f0) * 1e9
let settle_q_ns  = vecmax(settle_q) * 1e9
let step_f0_mv   = (tapf_up_v - tapf_dn_v) * 1e3
let step_q_mv    = (tapq_dn_v - tapq_up_v) * 1e3
echo "step_f0_mv = $&step_f0_mv"
echo "step_q_mv = $&step_q_mv"
echo "settle_f0_ns = $&settle_f0_ns"
echo "settle_q_ns = $&settle_q_ns"
.endc

.end
