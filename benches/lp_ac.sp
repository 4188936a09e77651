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
save v(out) v(vcm) v(src)
ac dec 40 10k 100meg
let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
wrdata lp_ac_middle.txt h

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
