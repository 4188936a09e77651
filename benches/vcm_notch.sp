Tolvan signal ground under the notch-mode input current

* ==============================================================================
* vcm_notch.sp   VCM movement in notch mode at full input
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* notch, middle codes, 200 mVpp at 1 MHz where IN carries R4A, R5 and R6
.param mode=3 f0code=16 qcode=7
.include pins.inc

* ------------------------------------------------------------------------------
* Supply, source and load
* ------------------------------------------------------------------------------

Vdd     vdd  0    {vdd}
Vsrc    src  vcm  sin(0 100m 1meg)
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
save v(vcm) v(xdut.vb)
tran 2n 12u 0 2n
meas tran vcm_pp pp v(vcm)     from=8u to=12u
meas tran vb_pp  pp v(xdut.vb) from=8u to=12u
let vcm_ripple_mvpp = 1000*vcm_pp
let vb_ripple_mvpp = 1000*vb_pp
echo "vcm_ripple_mvpp = $&vcm_ripple_mvpp"
echo "vb_ripple_mvpp = $&vb_ripple_mvpp"
.endc

.end
