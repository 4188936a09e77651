Tolvan low-pass f0 and rejection from a multitone transient after power-up

* ==============================================================================
* lp_tran.sp   Low-pass f0 and rejection from power-up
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
.param tone=8m
.include pins.inc

* ------------------------------------------------------------------------------
* Supply ramp, source and load
* ------------------------------------------------------------------------------

* every block starts inside the run
Vdd     vdd  0    pwl(0 0 5u {vdd})

* eleven tones, whole multiples of 100 kHz, phases spread to keep the crest low
V1      src  s1   sin(0 {tone} 100k 0 0 0)
V2      s1   s2   sin(0 {tone} 300k 0 0 40)
V3      s2   s3   sin(0 {tone} 500k 0 0 110)
V4      s3   s4   sin(0 {tone} 700k 0 0 200)
V5      s4   s5   sin(0 {tone} 900k 0 0 310)
V6      s5   s6   sin(0 {tone} 1.1meg 0 0 80)
V7      s6   s7   sin(0 {tone} 1.3meg 0 0 230)
V8      s7   s8   sin(0 {tone} 1.6meg 0 0 20)
V9      s8   s9   sin(0 {tone} 2meg 0 0 170)
V10     s9   s10  sin(0 {tone} 3meg 0 0 290)
V11     s10  vcm  sin(0 {tone} 10meg 0 0 140)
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
set num_threads=1
save v(src) v(vcm) v(out) v(xdut.bpo) v(xdut.lpo)
tran 5n 50u 0 5n uic
meas tran out_pp pp v(out)            from=40u to=50u
meas tran bpo_pp pp v(xdut.bpo) from=40u to=50u
meas tran lpo_pp pp v(xdut.lpo) from=40u to=50u
let out_pp_mv = 1000*out_pp
let bpo_pp_mv = 1000*bpo_pp
let lpo_pp_mv = 1000*lpo_pp
echo "out_pp_mv = $&out_pp_mv"
echo "bpo_pp_mv = $&bpo_pp_mv"
echo "lpo_pp_mv = $&lpo_pp_mv"
let vin = v(src) - v(vcm)
let vout = v(out) - v(vcm)
wrdata lp_tran.txt vin vout
.endc

.end
