Tolvan pair conductance, linearity and gate capacitance

* ==============================================================================
* pair.sp   MOS-C pair conductance, linearity and gate load
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_pair.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vcm    = {0.309*vdd}
.param margin = 0.2
.param dvd    = 0.01

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vcm    vcm   0     {vcm}

* VB replica: lvt device of the pair size at 1 uA, source at VCM, plus margin
Irep   vdd   rep   1u
XMrep  rep   rep   vcm  0  sky130_fd_pr__nfet_01v8_lvt  W=4  L=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
Vmarg  vb    rep   {margin}

* Gate A line, swept against VB
Vdva   ga    vb    0.12

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

* Conductance pair, drain above and below VCM
Vdp    dp    vcm   {dvd}
Vdm    dm    vcm   {-dvd}
Vn1    n1    0     {vcm}
Vp1    p1    0     {vcm}
Vn2    n2    0     {vcm}
Vp2    p2    0     {vcm}
X1     dp    p1    n1    ga    vb    0    tolvan_pair
X2     dm    p2    n2    ga    vb    0    tolvan_pair

* Linearity, drain swept around VCM
Vdx    dx    vcm   0
Vn3    n3    0     {vcm}
Vp3    p3    0     {vcm}
X3     dx    p3    n3    ga    vb    0    tolvan_pair

* Gate capacitance, drain and both inputs at VCM
Vga4   ga4   vb    0.12  ac 1
Vd4    d4    0     {vcm}
Vn4    n4    0     {vcm}
Vp4    p4    0     {vcm}
X4     d4    p4    n4    ga4   vb    0    tolvan_pair

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* conductance of one pair against VA - VB
dc Vdva 0 0.4 0.002
let g = ((i(Vn1) - i(Vp1)) - (i(Vn2) - i(Vp2))) / (v(dp) - v(dm))
meas dc g_50mv_siemens  find g at=0.05
meas dc g_120mv_siemens find g at=0.12
meas dc g_250mv_siemens find g at=0.25
* two pairs in parallel set f0 on C1 = C2 of 6.3 pF, Miller part included
let gf1mhz    = 2 * 3.14159265 * 1e6 * 6.3e-12 / 2
meas dc dv_1mhz_v when g=gf1mhz
let gf1p25mhz = 1.25 * gf1mhz
meas dc dv_1p25mhz_v when g=gf1p25mhz
let g_50mv_us     = g_50mv_siemens * 1e6
let g_120mv_us    = g_120mv_siemens * 1e6
let g_250mv_us    = g_250mv_siemens * 1e6
let dv_1mhz_mv    = dv_1mhz_v * 1e3
let dv_1p25mhz_mv = dv_1p25mhz_v * 1e3
let vb_v          = v(vb)[0]
let va_room_mv    = (v(vdd)[0] - 0.1 - v(vb)[0]) * 1e3
let vcm_v         = v(vcm)[0]
echo "g_50mv_us = $&g_50mv_us"
echo "g_120mv_us = $&g_120mv_us"
echo "g_250mv_us = $&g_250mv_us"
echo "dv_1mhz_mv = $&dv_1mhz_mv"
echo "dv_1p25mhz_mv = $&dv_1p25mhz_mv"
echo "vb_v = $&vb_v"
echo "va_room_mv = $&va_room_mv"
echo "vcm_v = $&vcm_v"

* linearity at the 1 MHz gate drive, drain over VCM +- 0.1 V
alter Vdva dc = $&dv_1mhz_v
dc Vdx -0.1 0.1 0.005
let idiff = i(Vn3) - i(Vp3)
let ginc  = deriv(idiff)
let gmid  = ginc[20]
let g_spread_pct = (vecmax(ginc) - vecmin(ginc)) / gmid * 100
echo "g_spread_pct = $&g_spread_pct"

* harmonics of a 200 mVpp drain swing, from the Taylor terms at five points
let h   = 0.05
let amp = 0.1
let g1  = (8 * (idiff[30] - idiff[10]) - (idiff[40] - idiff[0])) / (12 * h)
let g2  = (idiff[30] + idiff[10] - 2 * idiff[20]) / (2 * h * h)
let g3  = (idiff[40] - 2 * idiff[30] + 2 * idiff[10] - idiff[0]) / (12 * h * h * h)
let hd2_db = 20 * log10(abs(g2 * amp / (2 * g1)) + 1e-12)
let hd3_db = 20 * log10(abs(g3 * amp * amp / (4 * g1)) + 1e-12)
echo "hd2_200mvpp_db = $&hd2_db"
echo "hd3_200mvpp_db = $&hd3_db"

* gate capacitance of one device at 1 MHz
ac lin 1 1e6 1e6
let cgate_ff = abs(imag(i(Vga4))) / (2 * 3.14159265 * 1e6) * 1e15
echo "cgate_ff = $&cgate_ff"
.endc

.end
