Tolvan core alone as a low-pass filter: OTRA input levels, gain and f0

* ==============================================================================
* core.sp   Filter core in low-pass mode, gate lines and bias from the bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan_pair.spice
.include ../spice/tolvan_otra.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* Bias levels are those that tolvan_bias gives at typical, within about 20 mV
* of its levels at the other two corners. VB sits 0.75 V above VCM as in the OTRA
* bench, and VA - VB is 0.12 V, about the middle f0 code.
.param vcm_v={vdd*4/13}
.param vb_v={vcm_v + 0.75}
.param va_v={vb_v + 0.12}
.param vcg_v=0.44
.param vbn_v=0.76

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd     0     {vdd}
Vcm     vcm     0     {vcm_v}
Vvcg    vcg     0     {vcg_v}
Vvbn    vbn     0     {vbn_v}
Vvbp    vbp     0     {vdd - 0.9}

* ------------------------------------------------------------------------------
* Gate lines, low-pass mode (R5 on, R4A, R4B and R6 open), Q = 0.5
* ------------------------------------------------------------------------------

Vvaf    vaf     0     {va_v}
Vvaq    vaq     0     {va_v}
Vvb     vb      0     {vb_v}
Vga1s   ga1s    0     {va_v}
Vga4a   ga4a    0     0
Vgb4a   gb4a    0     0
Vga4as  ga4as   0     0
Vga4b   ga4b    0     0
Vgb4b   gb4b    0     0
Vga4bs  ga4bs   0     0
Vga5    ga5     0     {va_v}
Vgb5    gb5     0     {vb_v}
Vga6    ga6     0     0
Vgb6    gb6     0     0
Vga10   ga10    0     0
Vgb10   gb10    0     0
Vga11   ga11    0     0
Vgb11   gb11    0     0

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------

Vsrc    src     vcm   dc 0 ac 1
Rsrc    src     in    50
Cload   out     0     2p
Rload   out     vcm   50k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

Xdut    in out bpo lpo vaf vaq vb ga1s ga4a gb4a ga4as ga4b gb4b ga4bs
+       ga5 gb5 ga6 gb6 ga10 gb10 ga11 gb11 vcg vbn vbp vdd 0  tolvan_core

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The input offset is the largest distance of the six OTRA inputs from VCM.
* f0 is where the low-pass phase passes -90 degrees.
.control
save v(out) v(vcm) v(src) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3)
op
let dev = abs(vector(6))
let dev[0] = abs(v(xdut.p1) - v(vcm))
let dev[1] = abs(v(xdut.n1) - v(vcm))
let dev[2] = abs(v(xdut.p2) - v(vcm))
let dev[3] = abs(v(xdut.n2) - v(vcm))
let dev[4] = abs(v(xdut.p3) - v(vcm))
let dev[5] = abs(v(xdut.n3) - v(vcm))
let input_offset_mv = 1000 * vecmax(dev)
print input_offset_mv

ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
let hdb = db(h)
let hph = cph(h)
meas ac lp_gain_db find hdb at=10k
meas ac f0_hz when hph=-1.5708 cross=1
let f0_mhz = f0_hz / 1e6
print f0_mhz
.endc

.end
