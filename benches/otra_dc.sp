Tolvan OTRA DC input errors and common-mode leakage

* ==============================================================================
* otra_dc.sp   OTRA DC input current error and common-mode leakage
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

* Gate lines as in the OTRA block bench, middle code
.param vcm_v     = {0.309*vdd}
.param margin    = 0.20

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vcm     vcm     0     {vcm_v}
Vpd     pd      0     0
Xbias   pd vcm vbref idac vcg vbn vbp vdd 0  tolvan_bias

* ------------------------------------------------------------------------------
* Gate lines
* ------------------------------------------------------------------------------

Irep    vdd     rep   2u
Xrep    rep vcm vcm  rep rep 0  tolvan_pair
Evb     vbr     0     rep   0  1
Vmarg   vb      vbr   {margin}
XRdac   idac    vb    0   sky130_fd_pr__res_high_po_2p85 l=103.94
Eva     va      0     idac  0  1

* ------------------------------------------------------------------------------
* OTRA with the integrator's input load, Z tied to N at DC
* ------------------------------------------------------------------------------

* Four half units from a node at VCM give each input about the common-mode
* conductance of the pairs on OTRA1 and pass no signal current.
* Lfb carries the current that N needs to hold Z, which is the input current
* error referred to P.
Xdut    p  n  z  g  vcg vbn vbp vdd 0  tolvan_otra
XCc1    g       z     sky130_fd_pr__cap_mim_m3_1  w=10  l=10
XCc2    g       z     sky130_fd_pr__cap_mim_m3_1  w=10  l=10
Lfb     z       zf    1e9
Vfb     zf      n     dc 0
XL1     load p n  va vb  0  tolvan_pair
XL2     load p n  va vb  0  tolvan_pair
XL3     load p n  va vb  0  tolvan_pair
XL4     load p n  va vb  0  tolvan_pair
Cz      z       0     2p
Vload   load    vcm   dc 0
Icmp    0       p     dc 0
Icmn    0       n     dc 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(p) v(n) v(z) v(vcm) i(vfb) i(vload)

* error at rest
op
let i_rest = i(vfb)
set rest = "$&i_rest"
let i_err_ua = 1e6*i_rest
let v_err_mv = 1000*(v(p) - v(n))
let vin_mv = 1000*(v(n) - v(vcm))
echo "input_current_error_ua = $&i_err_ua"
echo "input_voltage_error_mv = $&v_err_mv"
echo "input_level_mv = $&vin_mv"

* load conductance a side
set load_rest = "$&i(vload)"
alter vload dc = 1e-3
op
let load_us = -1e6*(i(vload) - $load_rest)/2e-3
echo "load_cm_us = $&load_us"
alter vload dc = 0
op

* error terms
let i_p1 = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_p2 = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_m1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_sa = @m.xdut.xmsa.msky130_fd_pr__pfet_01v8_lvt[id]
let i_sc = @m.xdut.xmsc.msky130_fd_pr__nfet_01v8_lvt[id]
let cg_ua = 1e6*i_m1
let term_mirror_ua = 1e6*(abs(i_p2) - abs(i_p1))
let term_float_ua = 1e6*(abs(i_sa) - abs(i_sc))
echo "cg_current_ua = $&cg_ua"
echo "term_mirror_ua = $&term_mirror_ua"
echo "term_float_ua = $&term_float_ua"

* common-mode step into both inputs
alter icmp dc = 5e-6
alter icmn dc = 5e-6
op
let delta_pct = 100*(i(vfb) - $rest)/5e-6
echo "cm_leakage_pct = $&delta_pct"

* Known answer: a current planted into P alone must read back as +1 uA of
* error, within the share that the pair load and the leakage move.
alter icmn dc = 0
alter icmp dc = 1e-6
op
let plant_ua = 1e6*(i(vfb) - $rest)
echo "planted_readback_ua = $&plant_ua"
alter icmp dc = 0

* Known answer: the same sample with its mismatch off gives the corner's own
* error, near zero.
alterparam mc_mm_switch = 0
reset
op
let i_nominal_ua = 1e6*i(vfb)
echo "input_current_error_nominal_ua = $&i_nominal_ua"
.endc

.end
