Tolvan power-up from a supply ramp, band-pass at F0 code 0 and Q code 15

* ==============================================================================
* powerup.sp   Supply ramp and settling of OUT
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param mode=2 f0code=0 qcode=15
.param ramp=10u
.include codes.inc

* ------------------------------------------------------------------------------
* Supply, source and load
* ------------------------------------------------------------------------------

Vdd     vdd  0    pwl(0 0 {ramp} {vdd})
Vsrc    src  vcm  dc 0
Rsrc    src  in   50
Cload   out  0    2p
Rload   out  vcm  50k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

Xdut    in out vcm en mode_2 mode_1 mode_0 f0_4 f0_3 f0_2 f0_1 f0_0 q_3 q_2 q_1 q_0
+       vdd 0  tolvan

* ------------------------------------------------------------------------------
* Pins ramped with the supply, 1 kOhm each
* ------------------------------------------------------------------------------

Ven     en_s    0  pwl(0 0 {ramp} {vdd})
Vmode2  mode2_s 0  pwl(0 0 {ramp} {vdd*mode2})
Vmode1  mode1_s 0  pwl(0 0 {ramp} {vdd*mode1})
Vmode0  mode0_s 0  pwl(0 0 {ramp} {vdd*mode0})
Vf04    f04_s   0  pwl(0 0 {ramp} {vdd*f0b4})
Vf03    f03_s   0  pwl(0 0 {ramp} {vdd*f0b3})
Vf02    f02_s   0  pwl(0 0 {ramp} {vdd*f0b2})
Vf01    f01_s   0  pwl(0 0 {ramp} {vdd*f0b1})
Vf00    f00_s   0  pwl(0 0 {ramp} {vdd*f0b0})
Vq3     q3_s    0  pwl(0 0 {ramp} {vdd*qb3})
Vq2     q2_s    0  pwl(0 0 {ramp} {vdd*qb2})
Vq1     q1_s    0  pwl(0 0 {ramp} {vdd*qb1})
Vq0     q0_s    0  pwl(0 0 {ramp} {vdd*qb0})

Ren     en_s    en      1k
Rmode2  mode2_s mode_2  1k
Rmode1  mode1_s mode_1  1k
Rmode0  mode0_s mode_0  1k
Rf04    f04_s   f0_4    1k
Rf03    f03_s   f0_3    1k
Rf02    f02_s   f0_2    1k
Rf01    f01_s   f0_1    1k
Rf00    f00_s   f0_0    1k
Rq3     q3_s    q_3     1k
Rq2     q2_s    q_2     1k
Rq1     q1_s    q_1     1k
Rq0     q0_s    q_0     1k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(vcm) v(out) v(xdut.vaf) v(xdut.vaq) v(xdut.vb)
tran 20n 60u 0 50n
let vout = v(out) - v(vcm)
let vaf_vb = v(xdut.vaf) - v(xdut.vb)
let vaq_vb = v(xdut.vaq) - v(xdut.vb)
wrdata powerup.txt vout

* Final point from the last 5 us, where a settled output is flat
meas tran final avg vout from=55u to=60u
meas tran tail_pp pp vout from=55u to=60u
let deviation = abs(vout - final)
meas tran settle_error max deviation from=50u to=60u

* Gate-line order while the supply and bias come up
meas tran vaf_vb_least min vaf_vb from=0 to=60u
meas tran vaq_vb_least min vaq_vb from=0 to=60u

let final_mv = 1000 * final
let tail_pp_mv = 1000 * tail_pp
let settle_error_mv = 1000 * settle_error
let vaf_vb_least_mv = 1000 * vaf_vb_least
let vaq_vb_least_mv = 1000 * vaq_vb_least
echo "final_offset_mv = $&final_mv"
echo "tail_pp_mv = $&tail_pp_mv"
echo "settle_error_mv = $&settle_error_mv"
echo "vaf_vb_least_mv = $&vaf_vb_least_mv"
echo "vaq_vb_least_mv = $&vaq_vb_least_mv"
.endc

.end
