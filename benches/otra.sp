Tolvan OTRA input resistance, transresistance, loop gain, currents and output drive

* ==============================================================================
* otra.sp   OTRA block: input resistance, R0, loops, branch currents, drive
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

* VB comes from a pair replica (a half unit with both devices as diodes at
* 1 uA each) plus 0.20 V rather than from VBREF, so the pair conductance does
* not depend on the reference. The code 31 tap is 2.38 times the code 16 tap.
.param vcm_v     = {0.309*vdd}
.param margin    = 0.20
.param tap_ratio = 2.38

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vddo    vddo    0     {vdd}
Vcm     vcm     0     {vcm_v}
Vpd     pd      0     0
Xbias   pd vcm vbref idac vcg vbn vbp vdd 0  tolvan_bias

* ------------------------------------------------------------------------------
* Gate lines of the pairs
* ------------------------------------------------------------------------------

Irep    vdd     rep   2u
Xrep    rep vcm vcm  rep rep 0  tolvan_pair
Evb     vbr     0     rep   0  1
Vmarg   vb      vbr   {margin}

* IDAC through the code 16 string resistance gives VA - VB, so G_F tracks the
* bias as in the filter. Vsel at 1 selects the code 31 tap, held below the
* buffer ceiling of VDD - 0.1 V. VAQ of R1 is VA for Q = 0.5, or VB with
* Vqsel at 1, which leaves a pure integrator.
XRdac   idac    vb    0   sky130_fd_pr__res_high_po_2p85 l=103.94
Vsel    sel     0     dc 0
Vqsel   qsel    0     dc 0
Bva     va      0     v = min(v(vb) + (1 + (tap_ratio - 1)*v(sel))*(v(idac) - v(vb)), v(vdd) - 0.1)
Bvaq    vaq     0     v = v(vb) + (1 - v(qsel))*(v(va) - v(vb))

* ------------------------------------------------------------------------------
* OTRA as the middle amplifier: R8 in feedback, R7 and R6 from a driven node
* ------------------------------------------------------------------------------

* Icm injects the test currents into the inputs, Iz loads Z. Vlpa and Ilpa
* form Tian's probe at the output. The load is that of OTRA2: R8, R2 into
* inputs held at VCM, 2 pF and 50 kOhm.
Xdut    p  n  zx  g  vcg vbn vbp vddo 0  tolvan_otra
XCcx    g       z     sky130_fd_pr__cap_mim_m3_1  w=10  l=10
Vlpa    zx      z     dc 0  ac 0
Ilpa    0       zx    dc 0  ac 0
XR8a    z  p  n  va  vb  0  tolvan_pair
XR8b    z  p  n  va  vb  0  tolvan_pair
XR7a    drv p n  va  vb  0  tolvan_pair
XR7b    drv p n  va  vb  0  tolvan_pair
XR6a    drv n p  va  vb  0  tolvan_pair
XR6b    drv n p  va  vb  0  tolvan_pair
XR2a    z vcm vcm  va  vb  0  tolvan_pair
Vdrv    drv     vcm   dc 0  ac 0
Cz      z       0     2p
Rz      z       vcm   50k
Icmp    0       p     dc 0  ac 0
Icmn    0       n     dc 0  ac 0
Iz      z       vcm   dc 0

* ------------------------------------------------------------------------------
* OTRA as an integrator: C1 from Z to N, R1 in feedback, R3 and R7 attached
* ------------------------------------------------------------------------------

Xint    pi ni zix gi vcg vbn vbp vdd 0  tolvan_otra
XCci1   gi      zi    sky130_fd_pr__cap_mim_m3_1  w=10  l=10
XCci2   gi      zi    sky130_fd_pr__cap_mim_m3_1  w=10  l=10
Vlpb    zix     zi    dc 0  ac 0
Ilpb    0       zix   dc 0  ac 0
Iint    0       ni    dc 0  ac 0
Icmpi   0       pi    dc 0  ac 0
Icmni   0       ni    dc 0  ac 0
XR1a    zi pi ni vaq vb  0  tolvan_pair
XR1b    zi pi ni vaq vb  0  tolvan_pair
XR1c    zi pi ni vaq vb  0  tolvan_pair
XR1d    zi pi ni vaq vb  0  tolvan_pair
XR3a    vcm pi ni va vb  0  tolvan_pair
XR3b    vcm pi ni va vb  0  tolvan_pair
XR3c    vcm pi ni va vb  0  tolvan_pair
XR3d    vcm pi ni va vb  0  tolvan_pair
XR7c    zi vcm vcm va vb 0  tolvan_pair
XR7d    zi vcm vcm va vb 0  tolvan_pair
* Lint holds the DC level when R1 is balanced
Lint    zi      ni    1e6
XCia    ni      zi    sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCib    ni      zi    sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCic    ni      zi    sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCid    ni      zi    sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4

* Copy of C1, driven alone, for its own value
Vcref   cref    0     dc 0  ac 0
Vcsen   csen    0     dc 0
XCra    csen    cref  sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCrb    csen    cref  sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCrc    csen    cref  sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4
XCrd    csen    cref  sky130_fd_pr__cap_mim_m3_1  w=22.4  l=22.4

* ------------------------------------------------------------------------------
* OTRA with its loop closed only at DC, for R0
* ------------------------------------------------------------------------------

* 5 kOhm is the conductance of R1 and R7 on OTRA1 at the middle code. The
* pairs' common-mode load, which brings the load in the filter to about
* 1.4 kOhm, is left out, so R0 here is the amplifier's own. Bench model
* measures each OTRA in its place.
Xol     pol nol zol gol vcg vbn vbp vdd 0  tolvan_otra
XCcol1  gol     zol   sky130_fd_pr__cap_mim_m3_1  w=10  l=10
XCcol2  gol     zol   sky130_fd_pr__cap_mim_m3_1  w=10  l=10
Lol     zol     nol   1e9
Cpol    pol     0     1p
Iol     0       nol   dc 0  ac 0
Czol    zol     0     2p
Rzol    zol     vcm   5k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* output noise of the filter position, split by device, 1 kHz to 10 MHz
noise v(z,vcm) vdrv dec 20 1k 10meg 1
setplot noise2
let booster = onoise_total.m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xmb2.msky130_fd_pr__nfet_01v8_lvt^2
let booster = booster + onoise_total.m.xdut.xml1.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xml2.msky130_fd_pr__pfet_01v8^2
let pairs = 0
foreach pair xr8a xr8b xr7a xr7b xr6a xr6b xr2a
  let pairs = pairs + onoise_total.m.{$pair}.xma.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.{$pair}.xmb.msky130_fd_pr__nfet_01v8_lvt^2
end
let booster_pct = 100*booster/onoise_total^2
let pairs_pct = 100*pairs/onoise_total^2
let noise_uv = 1e6*onoise_total
echo "noise_z_uvrms = $&noise_uv"
echo "noise_booster_share_pct = $&booster_pct"
echo "noise_pairs_share_pct = $&pairs_pct"

save v(p) v(n) v(z) v(g) v(vcm) v(vb) v(zol) v(zx) v(zix) v(zi) v(gi) v(ni) v(pi) i(vddo) i(vlpa) i(vlpb) i(vcsen)

* levels and branch currents
op
let idd_ua = -1e6*i(vddo)
let vin_p_mv = 1000*(v(p) - v(vcm))
let vin_n_mv = 1000*(v(n) - v(vcm))
let vz_mv = 1000*(v(z) - v(vcm))
let vb_vcm = v(vb) - v(vcm)
let ip_ua = 1e6*@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let in_ua = 1e6*@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let ib_ua = 1e6*@m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]
let iout_ua = 1e6*@m.xdut.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
let iab_ua = 1e6*@m.xdut.xmsp.msky130_fd_pr__nfet_01v8[id]
let isa_ua = 1e6*@m.xdut.xmsa.msky130_fd_pr__pfet_01v8_lvt[id]
echo "idd_ua = $&idd_ua"
echo "input_branch_p_ua = $&ip_ua"
echo "input_branch_n_ua = $&in_ua"
echo "booster_branch_ua = $&ib_ua"
echo "output_branch_ua = $&iout_ua"
echo "class_ab_stack_ua = $&iab_ua"
echo "class_ab_float_ua = $&isa_ua"
echo "input_p_offset_mv = $&vin_p_mv"
echo "input_n_offset_mv = $&vin_n_mv"
echo "z_offset_mv = $&vz_mv"
echo "vb_above_vcm_v = $&vb_vcm"


* output drive at the peak pair current, both signs
set vz_rest = "$&vz_mv"
alter iz dc=100u
op
let dz_source_mv = 1000*(v(z) - v(vcm)) - $vz_rest
echo "z_shift_source_mv = $&dz_source_mv"
alter iz dc=-100u
op
let dz_sink_mv = 1000*(v(z) - v(vcm)) - $vz_rest
echo "z_shift_sink_mv = $&dz_sink_mv"
alter iz dc=0

* common-mode input resistance and rejection: equal currents into both
* inputs, then P alone, which with the first run gives the differential
alter icmp acmag=1
alter icmn acmag=1
ac dec 20 100k 10meg
let rin = abs(v(p))
let rin_n = abs(v(n))
let zcm = v(z)
set cmplot = $curplot
meas ac rin_cm_1mhz_ohm find rin at=1meg
meas ac rin_cm_3mhz_ohm find rin at=3meg
meas ac rin_cm_n_3mhz_ohm find rin_n at=3meg
alter icmn acmag=0
ac dec 20 100k 10meg
let zcm = {$cmplot}.zcm
let zdiff = v(z) - zcm/2
let cmrr = db(zdiff) - db(zcm)
meas ac cm_rejection_100khz_db find cmrr at=100k
meas ac cm_rejection_1mhz_db find cmrr at=1meg
destroy $cmplot
alter icmp acmag=0

* Input resonance of the integrator: the common-gate inputs look inductive
* against the pairs' capacitance. It is held at three times the integrator
* loop's crossover.
alter icmpi acmag=1
alter icmni acmag=1
ac dec 40 10meg 3g
let zin_int = abs(v(pi))
let zin_peak = vecmax(zin_int)
let zin_slope = deriv(zin_int)
meas ac f_res when zin_slope=0 fall=1
let res_mhz = f_res/1e6
set res_mhz = "$&res_mhz"
echo "input_resonance_mhz = $&res_mhz"
echo "input_resonance_ohm = $&zin_peak"
alter icmpi acmag=0
alter icmni acmag=0

* transresistance, 1 A into the n input
alter iol acmag=1
ac dec 20 1 100meg
let r0 = abs(v(zol))
meas ac r0_dc find r0 at=10
let r0_mohm = r0_dc/1e6
let r0_3db = r0_dc/sqrt(2)
meas ac f0_otra when r0=r0_3db
let pole_khz = f0_otra/1e3
echo "r0_mohm = $&r0_mohm"
echo "r0_pole_khz = $&pole_khz"
alter iol acmag=0

* output-stage gain and Miller capacitance of the integrator at code 31,
* from the admittance -Iint / Z = G1 + jw (C1 + Cm), with C1 from its copy
alter vsel dc=1
alter iint acmag=1
alter vcref acmag=1
ac lin 3 100k 1meg
let a_int = abs(v(zi)/v(gi))
let y_int = -1/v(zi)
let c_total = imag(y_int)/(2*pi*frequency)
let c_one = imag(i(vcsen))/(2*pi*frequency)
let c_miller = 1e15*(c_total - c_one)
let c_one_ff = 1e15*c_one
meas ac output_gain_integrator find a_int at=100k
meas ac miller_input_ff find c_miller at=1meg
meas ac c1_ff find c_one_ff at=1meg
alter iint acmag=0
alter vcref acmag=0
alter vsel dc=0

* Loop gains by Tian's probe: a voltage run, then a current run. Loops 1 and
* 2 are R8 at codes 16 and 31, loops 3 and 4 the integrator at code 31 with
* R1 at Q = 0.5 and with R1 balanced. The margin is read at the last 0 dB
* crossing, the OTRA's own crossover.
set names = ( r8_c16 r8_c31 integrator_r1 integrator_c )
set vprobes = ( vlpa vlpa vlpb vlpb )
set iprobes = ( ilpa ilpa ilpb ilpb )
set nodes = ( zx zx zix zix )
set codes = ( 0 1 1 1 )
set qcodes = ( 0 0 0 1 )
set pm_least = 180
set gm_least = 100
foreach k 1 2 3 4
  set name = $names[$k]
  set node = $nodes[$k]
  alter vsel dc=$codes[$k]
  alter vqsel dc=$qcodes[$k]
  alter $vprobes[$k] acmag=1
  ac dec 40 10k 3g
  let vx1 = v($node)
  let iv1 = i($vprobes[$k])
  set vplot = $curplot
  alter $vprobes[$k] acmag=0
  alter $iprobes[$k] acmag=1
  ac dec 40 10k 3g
  alter $iprobes[$k] acmag=0
  let vx1 = {$vplot}.vx1
  let iv1 = {$vplot}.iv1
  let vx2 = v($node)
  let iv2 = i($vprobes[$k])
  let denominator = 2*(iv1*vx2 - vx1*iv2) + vx1 + iv2
  let loop = -1/(1 - 1/denominator)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  * A loop that never crosses 0 dB reports a margin of -180 degrees.
  let ugf = 0
  let ph_ugf = -360
  meas ac ugf when loop_db=0 fall=last
  meas ac ph_ugf find loop_deg at=ugf
  let pm = ph_ugf + 180
  let ugf_mhz = ugf/1e6
  * gain margin: the most loop gain wherever the phase is past -180 degrees
  let past = loop_deg lt -180
  let gm_db = -vecmax(loop_db*past - 200*(1 - past))
  echo "pm_{$name}_deg = $&pm"
  echo "ugf_{$name}_mhz = $&ugf_mhz"
  echo "gain_margin_{$name}_db = $&gm_db"
  if pm < $pm_least
    set pm_least = "$&pm"
  end
  if gm_db < $gm_least
    set gm_least = "$&gm_db"
  end
  if $k = 1
    meas ac t1_db find loop_db at=1meg
    meas ac t1_deg find loop_deg at=1meg
    echo "loop_1mhz_db = $&t1_db"
    echo "loop_1mhz_deg = $&t1_deg"
  end
  if $k = 2
    meas ac t24_db find loop_db at=2.4meg
    meas ac t24_deg find loop_deg at=2.4meg
    let closed = loop/(1 + loop)
    let closed_deg = 180*cph(closed)/pi
    meas ac z_err_deg find closed_deg at=2.4meg
    let excess_deg = t24_deg + 90
    echo "loop_2p4mhz_db = $&t24_db"
    echo "loop_2p4mhz_deg = $&t24_deg"
    echo "excess_phase_2p4mhz_deg = $&excess_deg"
    echo "z_phase_error_2p4mhz_deg = $&z_err_deg"
  end
  if $k = 4
    let closed = loop/(1 + loop)
    let closed_deg = 180*cph(closed)/pi
    meas ac int_err_deg find closed_deg at=2.4meg
    echo "integrator_phase_error_2p4mhz_deg = $&int_err_deg"
    let res_ratio = $res_mhz/ugf_mhz
    echo "input_resonance_ratio = $&res_ratio"
  end
  destroy $vplot
end
alter vsel dc=0
alter vqsel dc=0
echo "otra_block_pm_deg = $pm_least"
echo "otra_block_gain_margin_db = $gm_least"
.endc

.end
