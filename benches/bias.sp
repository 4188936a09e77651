Tolvan bias reference currents, levels and power-down

* ==============================================================================
* bias.sp   Reference current, IDAC, VB level and power-down current
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_bias.spice

* ------------------------------------------------------------------------------
* Supplies and loads
* ------------------------------------------------------------------------------

* IDAC runs into a load of the f0 string's size, returned at a copy of VBREF
* as the VB buffer does in the filter
Vdd     vdd     0     {vdd}
Vcm     vcm     0     {vdd*4/13}
Vpd     pd      0     0
Xbias   pd vcm vbref idac vcg vbn vbp vdd 0  tolvan_bias
Ridac   idac    vbl   16k
Evb     vbl     0     vbref 0  1
Cvb     vbref   0     1p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vcm) v(vbref) v(vbl) v(idac) v(vcg) v(vbn) v(vbp) i(vdd)
save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]

* running
op
let iref_ua = 1e6*@m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let idac_ua = 1e6*(v(idac) - v(vbl))/16e3
let vb_over_vcm_mv = 1000*(v(vbref) - v(vcm))
let vcg_v = v(vcg)
let idd_ua = -1e6*i(vdd)
let idac_room_mv = 1000*(v(vdd) - v(idac))
let vsupply = v(vdd)
echo "iref_ua = $&iref_ua"
echo "idac_ua = $&idac_ua"
echo "idac_room_mv = $&idac_room_mv"
echo "vb_over_vcm_mv = $&vb_over_vcm_mv"
echo "vcg_v = $&vcg_v"
echo "idd_ua = $&idd_ua"

* powered down
alter vpd dc=$&vsupply
op
let ipd_na = -1e9*i(vdd)
echo "idd_pd_na = $&ipd_na"
.endc

.end
