Tolvan low-pass f0 of one mismatch sample and of the same corner without mismatch

* ==============================================================================
* mismatch.sp   Low-pass f0 of one mismatch sample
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

.option keepopinfo

.control
save v(src) v(vcm) v(out)
ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
wrdata mismatch_sample.txt h

* DC offset of OUT from the operating point kept by keepopinfo
let out_offset_mv = 1000 * (op1.v(out) - op1.v(vcm))
echo "out_offset_mv = $&out_offset_mv"

* Mismatch off in the same corner gives the reference f0
alterparam mc_mm_switch = 0
reset
ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
wrdata mismatch_nominal.txt h
.endc

.end
