Tolvan bias, f0 tuning chain and VB margin

* ==============================================================================
* bias.sp   Reference currents, VB margin and f0 tuning chain
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_bias.spice
.include ../spice/tolvan_buffer.spice
.include ../spice/tolvan_dac_f0.spice
.include ../spice/tolvan_pair.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vcm  = {0.309*vdd}
.param dvd  = 0.01

* ------------------------------------------------------------------------------
* Supplies and selects
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vddb    vddb    0     {vdd}
Vcm     vcm     0     {vcm}
Vpd     pd      0     0

Vfs4    fs4     0     0
Vfs3    fs3     0     0
Vfs2    fs2     0     0
Vfs1    fs1     0     0
Vfs0    fs0     0     0
Vfb4    fb4     0     {vdd}
Vfb3    fb3     0     {vdd}
Vfb2    fb2     0     {vdd}
Vfb1    fb1     0     {vdd}
Vfb0    fb0     0     {vdd}

* ------------------------------------------------------------------------------
* Bias, f0 string and gate-line buffers as in the top level
* ------------------------------------------------------------------------------

* the bias block has its own supply, so its current is read alone
Xbias   pd vcm vbref idac vcg vbn vbp vddb 0  tolvan_bias
Vidac   idac    idacs 0
Xdacf   idacs vb fs4 fs3 fs2 fs1 fs0 fb4 fb3 fb2 fb1 fb0 tapf vdd 0  tolvan_dac_f0
Xbufb   vbref   vb    vbn  vdd  0  tolvan_buffer
Xbuff   tapf    vaf   vbn  vdd  0  tolvan_buffer
Cwvb    vb      0     150f
Cwvaf   vaf     0     150f
Cwref   vbref   0     30f

* ------------------------------------------------------------------------------
* F unit on the lines, drain above and below VCM
* ------------------------------------------------------------------------------

Vdp     dp      vcm   {dvd}
Vdm     dm      vcm   {-dvd}
Vn1     n1      vcm   0
Vp1     p1      vcm   0
Vn2     n2      vcm   0
Vp2     p2      vcm   0
X1a     dp  p1  n1  vaf  vb  0  tolvan_pair
X1b     dp  p1  n1  vaf  vb  0  tolvan_pair
X2a     dm  p2  n2  vaf  vb  0  tolvan_pair
X2b     dm  p2  n2  vaf  vb  0  tolvan_pair

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vddb) v(vcm) v(vbref) v(vb) v(vaf) v(idac) v(vcg) i(vddb) i(vidac)
save i(vn1) i(vp1) i(vn2) i(vp2)
save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbias.xmt1a1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x1a.xmb.msky130_fd_pr__nfet_01v8_lvt[vth]
let vsup   = @vdd[dc]
let dvec   = vector(3)
let fvec   = vector(3)
let rvec   = vector(3)
let ivec   = vector(3)
let tvec   = vector(3)
compose codes values 0 31 16

* C1 = C2 with the OTRA Miller capacitance counted in
let cint = 6.3e-12

* levels and f0 estimate at codes 0, 31 and 16, the last left in place
let index = 0
while index < 3
  let code = codes[index]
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
  let gf = ((i(Vn1) - i(Vp1)) - (i(Vn2) - i(Vp2))) / (2 * 0.01)
  let dvec[index] = v(vaf) - v(vb)
  let fvec[index] = gf / (2 * pi * cint)
  let rvec[index] = v(vddb) - v(idac)
  let tvec[index] = v(vdd) - 0.1 - v(vaf)
  let ivec[index] = i(Vidac)
  let index = index + 1
end

let iref_ua         = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let itrack_ua       = 2e6 * @m.xbias.xmt1a1.msky130_fd_pr__nfet_01v8_lvt[id]
let idac_ua         = 1e6 * ivec[2]
let idac_per_track  = ivec[1] / (1e-6 * itrack_ua)
let idac_room_mv    = 1000 * rvec[1]
let vcm_v           = v(vcm)
let vb_v            = v(vb)
let vt_b_v          = @m.x1a.xmb.msky130_fd_pr__nfet_01v8_lvt[vth]
let margin_mv       = 1000 * (v(vb) - vt_b_v - v(vcm))
let vcg_v           = v(vcg)
let idd_ua          = -1e6 * i(vddb)
let dv0_mv          = 1000 * dvec[0]
let dv16_mv         = 1000 * dvec[2]
let dv31_mv         = 1000 * dvec[1]
let vaf_top_room_mv = 1000 * tvec[1]
let f0_c0_mhz       = fvec[0] / 1e6
let f0_c16_mhz      = fvec[2] / 1e6
let f0_c31_mhz      = fvec[1] / 1e6
echo "iref_ua = $&iref_ua"
echo "itrack_ua = $&itrack_ua"
echo "idac_ua = $&idac_ua"
echo "idac_per_track = $&idac_per_track"
echo "idac_room_mv = $&idac_room_mv"
echo "vcm_v = $&vcm_v"
echo "vb_v = $&vb_v"
echo "vt_b_v = $&vt_b_v"
echo "margin_mv = $&margin_mv"
echo "vcg_v = $&vcg_v"
echo "idd_ua = $&idd_ua"
echo "dv0_mv = $&dv0_mv"
echo "dv16_mv = $&dv16_mv"
echo "dv31_mv = $&dv31_mv"
echo "vaf_top_room_mv = $&vaf_top_room_mv"
echo "f0_c0_mhz = $&f0_c0_mhz"
echo "f0_c16_mhz = $&f0_c16_mhz"
echo "f0_c31_mhz = $&f0_c31_mhz"

* powered down
alter Vpd dc = $&vsup
op
let ipd_na = -1e9 * i(vddb)
echo "idd_pd_na = $&ipd_na"
.endc

.end
