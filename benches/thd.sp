Tolvan low-pass THD for 200 mVpp at 100 kHz

* ==============================================================================
* thd.sp   Low-pass THD at 200 mVpp, 100 kHz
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
Vsrc    src  vcm  sin(0 0.1 100k 0 0 0)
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
save v(vcm) v(out) v(xdut.bpo) v(xdut.lpo)
tran 10n 50u 0 10n
meas tran out_pp pp v(out)            from=10u to=50u
meas tran bpo_pp pp v(xdut.bpo) from=10u to=50u
meas tran lpo_pp pp v(xdut.lpo) from=10u to=50u
meas tran vcm_pp pp v(vcm)            from=10u to=50u
let out_pp_mv = 1000*out_pp
let bpo_pp_mv = 1000*bpo_pp
let lpo_pp_mv = 1000*lpo_pp
let vcm_pp_mv = 1000*vcm_pp
echo "out_pp_mv = $&out_pp_mv"
echo "bpo_pp_mv = $&bpo_pp_mv"
echo "lpo_pp_mv = $&lpo_pp_mv"
echo "vcm_pp_mv = $&vcm_pp_mv"
let vout = v(out) - v(vcm)
wrdata thd.txt vout
.endc

.end
