Tolvan f0 reference current, tap level and output room

* ==============================================================================
* idac.sp   IDAC current, f0 tap level and output room
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_bias.spice
.include ../spice/tolvan_buffer.spice
.include ../spice/tolvan_dac_f0.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vcm = {0.309*vdd}

* ------------------------------------------------------------------------------
* Supplies and selects, f0 code 16
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vcm     vcm     0     {vcm}
Vpd     pd      0     0

Vfs4    fs4     0     {vdd}
Vfs3    fs3     0     0
Vfs2    fs2     0     0
Vfs1    fs1     0     0
Vfs0    fs0     0     0
Vfb4    fb4     0     0
Vfb3    fb3     0     {vdd}
Vfb2    fb2     0     {vdd}
Vfb1    fb1     0     {vdd}
Vfb0    fb0     0     {vdd}

* ------------------------------------------------------------------------------
* Bias, f0 string and gate-line buffers as in the top level
* ------------------------------------------------------------------------------

Xbias   pd vcm vbref idac vcg vbn vbp vdd 0  tolvan_bias
Vidac   idac    idacs 0
Xdacf   idacs vb fs4 fs3 fs2 fs1 fs0 fb4 fb3 fb2 fb1 fb0 tapf vdd 0  tolvan_dac_f0
Xbufb   vbref   vb    vbn  vdd  0  tolvan_buffer
Xbuff   tapf    vaf   vbn  vdd  0  tolvan_buffer
Cwvb    vb      0     150f
Cwvaf   vaf     0     150f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vb) v(vaf) v(vdd) v(idac) i(vidac)
let vsup = @vdd[dc]

* code 16
op
let idac_ua   = 1e6 * i(vidac)
let vaf_vb_mv = 1000 * (v(vaf) - v(vb))
echo "idac_ua = $&idac_ua"
echo "vaf_vb_mv = $&vaf_vb_mv"

* code 31
alter Vfs3 dc = $&vsup
alter Vfs2 dc = $&vsup
alter Vfs1 dc = $&vsup
alter Vfs0 dc = $&vsup
alter Vfb3 dc = 0
alter Vfb2 dc = 0
alter Vfb1 dc = 0
alter Vfb0 dc = 0
op
let idac_top_ua      = 1e6 * i(vidac)
let idac_top_room_mv = 1000 * (v(vdd) - v(idac))
echo "idac_top_ua = $&idac_top_ua"
echo "idac_top_room_mv = $&idac_top_room_mv"
.endc

.end
