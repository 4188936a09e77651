Tolvan single pair harmonics against the VB margin

* ==============================================================================
* pair_hd2.sp   One pair, HD2 and HD3 against the B-device margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_pair.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vcm = {0.309*vdd}

* ------------------------------------------------------------------------------
* Supplies and gate lines
* ------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vcm    vcm   0     {vcm}
Vvb    vb    0     {vcm + 0.8}
Vdva   va    vb    0.1

* ------------------------------------------------------------------------------
* DUT, 200 mVpp at 100 kHz into ideal virtual grounds
* ------------------------------------------------------------------------------

Vsig   d     vcm   dc 0 sin(0 0.1 100k)
Vn     n     0     {vcm}
Vp     p     0     {vcm}
X1     d     p     n     va    vb    0    tolvan_pair

* Conductance copy for the gate drive, drain 10 mV above and below VCM
Vdp    dp    vcm   0.01
Vdm    dm    vcm   -0.01
Vn1    n1    0     {vcm}
Vp1    p1    0     {vcm}
Vn2    n2    0     {vcm}
Vp2    p2    0     {vcm}
X2     dp    p1    n1    va    vb    0    tolvan_pair
X3     dm    p2    n2    va    vb    0    tolvan_pair

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(Vn) i(Vp) i(Vn1) i(Vp1) i(Vn2) i(Vp2) v(vb) v(vcm)
save @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[vth]

* half of the F unit conductance for 1 MHz on 6.3 pF
let ghalf   = 2 * pi * 1e6 * 6.3e-12 / 2
let freq    = 1e5
let level   = vector(2)
let drive   = vector(2)
let harmonic = vector(2)
compose margins values 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300

* B-device threshold, source at VCM
op
let level[0] = @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[vth]
let level[1] = v(vcm)
destroy
let vt_b_v = level[0]
echo "vt_b_v = $&vt_b_v"

let index = 0
while index < 9
  let vbset = level[1] + level[0] + margins[index]
  alter Vvb dc = $&vbset

  * gate drive for 1 MHz at this margin
  dc Vdva 0.02 0.3 0.002
  let g = ((i(Vn1) - i(Vp1)) - (i(Vn2) - i(Vp2))) / 0.02
  meas dc dva when g=ghalf
  let drive[0] = dva
  destroy
  let dvaset = drive[0]
  alter Vdva dc = $&dvaset

  * one period to settle, two whole periods analysed
  tran 10n 30u 10u
  linearize
  let idiff = i(Vn) - i(Vp)
  let phase = 2 * pi * freq * time
  let a1 = 2 * mean(idiff * cos(phase))
  let b1 = 2 * mean(idiff * sin(phase))
  let a2 = 2 * mean(idiff * cos(2 * phase))
  let b2 = 2 * mean(idiff * sin(2 * phase))
  let a3 = 2 * mean(idiff * cos(3 * phase))
  let b3 = 2 * mean(idiff * sin(3 * phase))
  let h1 = sqrt(a1 * a1 + b1 * b1)
  let harmonic[0] = 20 * log10(sqrt(a2 * a2 + b2 * b2) / h1)
  let harmonic[1] = 20 * log10(sqrt(a3 * a3 + b3 * b3) / h1)
  destroy all
  let hd2 = harmonic[0]
  let hd3 = harmonic[1]
  let margin_mv = 1000 * margins[index]
  let dva_mv    = 1000 * drive[0]
  set tag = "$&margin_mv"
  echo "hd2_db_m$tag = $&hd2"
  echo "hd3_db_m$tag = $&hd3"
  echo "dva_mv_m$tag = $&dva_mv"
  let index = index + 1
end
.endc

.end
