Tolvan low-pass AC response at the lowest, middle and highest f0 codes

* ==============================================================================
* lp_ac.sp   Low-pass AC response at three f0 codes
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param mode=0 f0code=16 qcode=4
.include pins.inc

* ------------------------------------------------------------------------------
* Supply, source and load
* ------------------------------------------------------------------------------

Vdd     vdd  0    {vdd}
Vsrc    src  vcm  dc 0 ac 1
Rsrc    src  in   50
Cload   out  0    2p
Rload   out  vcm  50k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

Xdut    in out vcm en mode_2 mode_1 mode_0 f0_4 f0_3 f0_2 f0_1 f0_0 q_3 q_2 q_1 q_0
+       vdd 0  tolvan

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(out) v(vcm) v(src) v(xdut.vaf) v(xdut.vaq) v(xdut.vb)
ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
wrdata lp_ac_middle.txt h

* Stopband floor and what the gate lines and VCM carry at its peak
let gain_db = db(h)
let vaf_line_db = db((v(xdut.vaf) - v(xdut.vb)) / (v(src) - v(vcm)))
let vaq_line_db = db((v(xdut.vaq) - v(xdut.vb)) / (v(src) - v(vcm)))
let vcm_line_db = db(v(vcm) / (v(src) - v(vcm)))
let out_ground_db = db(v(out) / (v(src) - v(vcm)))
meas ac stopband_floor_db max gain_db from=10meg to=100meg
meas ac floor_hz max_at gain_db from=10meg to=100meg
meas ac vaf_vb_at_floor_db find vaf_line_db at=floor_hz
meas ac vaq_vb_at_floor_db find vaq_line_db at=floor_hz
meas ac vcm_at_floor_db find vcm_line_db at=floor_hz
meas ac out_ground_at_floor_db find out_ground_db at=floor_hz
let floor_mhz = floor_hz / 1e6
echo "stopband_floor_db = $&stopband_floor_db"
echo "stopband_floor_mhz = $&floor_mhz"
echo "vaf_vb_at_floor_db = $&vaf_vb_at_floor_db"
echo "vaq_vb_at_floor_db = $&vaq_vb_at_floor_db"
echo "vcm_at_floor_db = $&vcm_at_floor_db"
echo "out_ground_at_floor_db = $&out_ground_at_floor_db"

alterparam f0code=0
reset
ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
wrdata lp_ac_lowest.txt h

alterparam f0code=31
reset
ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
wrdata lp_ac_highest.txt h
.endc

.end
