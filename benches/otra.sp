Tolvan OTRA input resistance, transresistance, currents and output drive

* ==============================================================================
* otra.sp   OTRA block: input resistance, R0, branch currents, drive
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

* VA - VB of the middle f0 code, peak pair current at ss_1v62_m40
.param vcm_v={vdd*4/13}
.param dva=0.12
.param ipeak=165u

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vddo    vddo    0     {vdd}
Vcm     vcm     0     {vcm_v}
Vpd     pd      0     0
Xbias   pd vcm vbref idac vcg vbn vbp vdd 0  tolvan_bias
Ridac   idac    vbref 16k
Vva     va      vbref {dva}

* ------------------------------------------------------------------------------
* OTRA in filter position: R8 in feedback, R7 from a driven node
* ------------------------------------------------------------------------------

* Icm injects the common-mode test current into both inputs, Iz loads Z
Xdut    p  n  z  vcg vbn vbp vddo 0  tolvan_otra
XR8a    z  p  n  va  vbref 0  tolvan_pair
XR8b    z  p  n  va  vbref 0  tolvan_pair
XR7a    drv p n  va  vbref 0  tolvan_pair
XR7b    drv p n  va  vbref 0  tolvan_pair
Vdrv    drv     vcm   dc 0
Cz      z       0     2p
Icmp    0       p     dc 0  ac 0
Icmn    0       n     dc 0  ac 0
Iz      z       vcm   dc 0

* ------------------------------------------------------------------------------
* OTRA with its loop closed only at DC, for R0
* ------------------------------------------------------------------------------

Xol     pol nol zol vcg vbn vbp vdd 0  tolvan_otra
Lol     zol     nol   1e6
Cpol    pol     0     1p
Iol     0       nol   dc 0  ac 0
Czol    zol     0     2p
Rzol    zol     vcm   16k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(p) v(n) v(z) v(vcm) v(zol) v(nol) v(pol) i(vddo)

* levels and currents
op
let idd_ua = -1e6*i(vddo)
let vin_p_mv = 1000*(v(p) - v(vcm))
let vin_n_mv = 1000*(v(n) - v(vcm))
let vz_mv = 1000*(v(z) - v(vcm))
let isink_ua = 1e6*@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let iout_ua = 1e6*@m.xdut.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
echo "idd_ua = $&idd_ua"
echo "input_branch_ua = $&isink_ua"
echo "output_branch_ua = $&iout_ua"
echo "input_p_offset_mv = $&vin_p_mv"
echo "input_n_offset_mv = $&vin_n_mv"
echo "z_offset_mv = $&vz_mv"

* output drive at the peak pair current, both signs
alter iz dc=$&ipeak
op
let dz_source_mv = 1000*(v(z) - v(vcm)) - vz_mv
alter iz dc=-$&ipeak
op
let dz_sink_mv = 1000*(v(z) - v(vcm)) - vz_mv
alter iz dc=0
echo "z_shift_source_mv = $&dz_source_mv"
echo "z_shift_sink_mv = $&dz_sink_mv"

* common-mode input resistance, 1 A into each input
alter icmp acmag=1
alter icmn acmag=1
ac dec 20 100k 10meg
let rin = abs(v(p))
let rin_n = abs(v(n))
meas ac rin_cm_1mhz_ohm find rin at=1meg
meas ac rin_cm_3mhz_ohm find rin at=3meg
meas ac rin_cm_n_3mhz_ohm find rin_n at=3meg
alter icmp acmag=0
alter icmn acmag=0

* transresistance, 1 A into the n input
alter iol acmag=1
ac dec 20 10 100meg
let r0 = abs(v(zol))
meas ac r0_dc find r0 at=100
let r0_mohm = r0_dc/1e6
let r0_3db = r0_dc/sqrt(2)
meas ac f0_otra when r0=r0_3db
let pole_khz = f0_otra/1e3
echo "r0_mohm = $&r0_mohm"
echo "r0_pole_khz = $&pole_khz"
.endc

.end
