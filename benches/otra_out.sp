Tolvan OTRA output stage gain into the filter loads

* ==============================================================================
* otra_out.sp   OTRA output-stage gm, current and gain into pair loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_otra.spice
.include ../spice/tolvan_pair.spice
.include ../spice/tolvan_bias.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vcm_v  = {0.309*vdd}
.param margin = 0.20
.param dv_low = 0.03

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vddo    vddo    0     {vdd}
Vcm     vcm     0     {vcm_v}
Vpd     pd      0     0
Xbias   pd vcm vbref idac vcg vbn vbp vdd 0  tolvan_bias

* ------------------------------------------------------------------------------
* Gate lines
* ------------------------------------------------------------------------------

* VB from a pair replica (a half unit with both devices as diodes at 1 uA
* each) plus the margin. Vsel at 1 gives the highest code, VA - VB =
* min(0.35, VDD - 0.1 - VB), and at 0 the lowest code at cold.
Irep    vdd     rep   2u
Xrep    rep vcm vcm  rep rep 0  tolvan_pair
Evb     vb      0     rep   0  1
Vmarg   vbx     vb    {margin}
Vsel    sel     0     dc 0
Bva     va      0     v = v(vbx) + (1 - v(sel))*dv_low + v(sel)*min(0.35, v(vdd) - 0.1 - v(vbx))

* ------------------------------------------------------------------------------
* OTRAs with their filter loads, loop closed at DC
* ------------------------------------------------------------------------------

* Each load runs from Z to inputs held at VCM, as ideal virtual grounds. Iga
* drives the gain node for the measured gain Z / G.

* OTRA1: R1 (4 half units on VAQ) and R7 (2 half units)
Xo1     p1 n1 z1 g1 vcg vbn vbp vddo 0  tolvan_otra
Lo1     z1      n1    1e9
Cpo1    p1      0     1p
Iga1    0       g1    dc 0  ac 0
XL1a    z1 vcm vcm  va vbx 0  tolvan_pair
XL1b    z1 vcm vcm  va vbx 0  tolvan_pair
XL1c    z1 vcm vcm  va vbx 0  tolvan_pair
XL1d    z1 vcm vcm  va vbx 0  tolvan_pair
XL1e    z1 vcm vcm  va vbx 0  tolvan_pair
XL1f    z1 vcm vcm  va vbx 0  tolvan_pair

* OTRA2: R8 (2 half units), R2 (1 half unit), 2 pF and 50 kOhm to VCM
Xo2     p2 n2 z2 g2 vcg vbn vbp vddo 0  tolvan_otra
Lo2     z2      n2    1e9
Cpo2    p2      0     1p
Iga2    0       g2    dc 0  ac 0
XL2a    z2 vcm vcm  va vbx 0  tolvan_pair
XL2b    z2 vcm vcm  va vbx 0  tolvan_pair
XL2c    z2 vcm vcm  va vbx 0  tolvan_pair
Co2     z2      0     2p
Ro2     z2      vcm   50k

* OTRA3: R3 (4 half units)
Xo3     p3 n3 z3 g3 vcg vbn vbp vddo 0  tolvan_otra
Lo3     z3      n3    1e9
Cpo3    p3      0     1p
Iga3    0       g3    dc 0  ac 0
XL3a    z3 vcm vcm  va vbx 0  tolvan_pair
XL3b    z3 vcm vcm  va vbx 0  tolvan_pair
XL3c    z3 vcm vcm  va vbx 0  tolvan_pair
XL3d    z3 vcm vcm  va vbx 0  tolvan_pair

* ------------------------------------------------------------------------------
* Load copies for the load conductance
* ------------------------------------------------------------------------------

Vt1     t1      vcm   dc 0  ac 0
XT1a    t1 vcm vcm  va vbx 0  tolvan_pair
XT1b    t1 vcm vcm  va vbx 0  tolvan_pair
XT1c    t1 vcm vcm  va vbx 0  tolvan_pair
XT1d    t1 vcm vcm  va vbx 0  tolvan_pair
XT1e    t1 vcm vcm  va vbx 0  tolvan_pair
XT1f    t1 vcm vcm  va vbx 0  tolvan_pair

Vt2     t2      vcm   dc 0  ac 0
XT2a    t2 vcm vcm  va vbx 0  tolvan_pair
XT2b    t2 vcm vcm  va vbx 0  tolvan_pair
XT2c    t2 vcm vcm  va vbx 0  tolvan_pair
Rt2     t2      vcm   50k

Vt3     t3      vcm   dc 0  ac 0
XT3a    t3 vcm vcm  va vbx 0  tolvan_pair
XT3b    t3 vcm vcm  va vbx 0  tolvan_pair
XT3c    t3 vcm vcm  va vbx 0  tolvan_pair
XT3d    t3 vcm vcm  va vbx 0  tolvan_pair

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(z1) v(z2) v(z3) v(g1) v(g2) v(g3) v(vcm) v(vbx) v(va) i(vddo) i(vt1) i(vt2) i(vt3)

* quiescent point and summed output gm
op
let vb_vcm = v(vbx) - v(vcm)
let va_low = v(va) - v(vbx)
let headroom = v(vdd) - 0.1 - v(vbx)
let va_high = headroom*(headroom lt 0.35) + 0.35*(headroom ge 0.35)
let idd_ua = -1e6*i(vddo)/3
let iq_ua = 1e6*@m.xo1.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_ms = 1e3*(@m.xo1.xmno.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xo1.xmpo.msky130_fd_pr__pfet_01v8_lvt[gm])
let gm_per_ma = gm_ms/(iq_ua/1000)
echo "otra_idd_ua = $&idd_ua"
echo "output_iq_ua = $&iq_ua"
echo "output_gm_ms = $&gm_ms"
echo "output_gm_per_ma = $&gm_per_ma"
echo "vb_above_vcm_v = $&vb_vcm"
echo "va_vb_low_v = $&va_low"
echo "va_vb_high_v = $&va_high"

* load conductance and gain at both codes
set settings = ( low high )
set codes = ( 0 1 )
set a_least = 100
foreach k 1 2
  alter vsel dc=$codes[$k]
  alter vt1 acmag=1
  alter vt2 acmag=1
  alter vt3 acmag=1
  alter iga1 acmag=1
  alter iga2 acmag=1
  alter iga3 acmag=1
  ac lin 1 100k 100k
  let gm_out = 1e3*(@m.xo1.xmno.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xo1.xmpo.msky130_fd_pr__pfet_01v8_lvt[gm])
  let load1 = -1e3*real(i(vt1))
  let load2 = -1e3*real(i(vt2))
  let load3 = -1e3*real(i(vt3))
  let a1 = gm_out/load1
  let a2 = gm_out/load2
  let a3 = gm_out/load3
  let av1 = abs(v(z1)/v(g1))
  let av2 = abs(v(z2)/v(g2))
  let av3 = abs(v(z3)/v(g3))
  set name = $settings[$k]
  echo "load_otra1_{$name}_ms = $&load1"
  echo "load_otra2_{$name}_ms = $&load2"
  echo "load_otra3_{$name}_ms = $&load3"
  echo "a_otra1_{$name} = $&a1"
  echo "a_otra2_{$name} = $&a2"
  echo "a_otra3_{$name} = $&a3"
  echo "a_measured_otra1_{$name} = $&av1"
  echo "a_measured_otra2_{$name} = $&av2"
  echo "a_measured_otra3_{$name} = $&av3"
  if a1 < $a_least
    set a_least = "$&a1"
  end
  if a2 < $a_least
    set a_least = "$&a2"
  end
  if a3 < $a_least
    set a_least = "$&a3"
  end
end
echo "output_gain_least = $a_least"
.endc

.end
