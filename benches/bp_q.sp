Tolvan band-pass Q at the Q code for 1, AC and multitone transient

* ==============================================================================
* bp_q.sp   Band-pass Q at the Q code for 1
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param mode=2 f0code=16 qcode=7
.include pins.inc
.param tone=8m

* ------------------------------------------------------------------------------
* Supply, source and load
* ------------------------------------------------------------------------------

Vdd     vdd  0    {vdd}

* ten tones, whole multiples of 200 kHz, with AC for the sweep on the first
V1      src  s1   dc 0 ac 1 sin(0 {tone} 200k 0 0 0)
V2      s1   s2   sin(0 {tone} 400k 0 0 40)
V3      s2   s3   sin(0 {tone} 600k 0 0 110)
V4      s3   s4   sin(0 {tone} 800k 0 0 200)
V5      s4   s5   sin(0 {tone} 1meg 0 0 310)
V6      s5   s6   sin(0 {tone} 1.2meg 0 0 80)
V7      s6   s7   sin(0 {tone} 1.4meg 0 0 230)
V8      s7   s8   sin(0 {tone} 1.8meg 0 0 20)
V9      s8   s9   sin(0 {tone} 2.4meg 0 0 170)
V10     s9   vcm  sin(0 {tone} 3.2meg 0 0 290)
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
save v(src) v(vcm) v(out)
ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
wrdata bp_q_ac.txt h

tran 5n 25u 0 5n
let vin = v(src) - v(vcm)
let vout = v(out) - v(vcm)
wrdata bp_q_tran.txt vin vout
.endc

.end
