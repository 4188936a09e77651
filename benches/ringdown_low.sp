Tolvan band-pass ring-down at F0 code 0 and Q code 15

* ==============================================================================
* ringdown_low.sp   Band-pass ring-down at F0 = 0, Q = 15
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
.include pins.inc

* ------------------------------------------------------------------------------
* Supply, source and load
* ------------------------------------------------------------------------------

Vdd     vdd  0    {vdd}
* 40 mV step once the operating point has settled
Vsrc    src  vcm  pwl(0 0 2u 0 2.01u 40m)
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
save v(vcm) v(out)
tran 5n 17u 0 5n
let vout = v(out) - v(vcm)
wrdata ringdown_low.txt vout
meas tran tail_pp pp vout from=14u to=17u
let tail_pp_mv = 1000 * tail_pp
echo "tail_pp_mv = $&tail_pp_mv"
.endc

.end
