Tolvan supply current, settled, after power-up

* ==============================================================================
* supply.sp   Supply current after power-up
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
* Supply ramp, source and load
* ------------------------------------------------------------------------------

Vdd     vdd  0    pwl(0 0 5u {vdd})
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
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vdd) v(vcm)
tran 20n 40u 0 20n uic
meas tran idd    avg i(vdd) from=30u to=40u
meas tran vcm_v  avg v(vcm) from=30u to=40u
let idd_ma = -1000*idd
echo "idd_ma = $&idd_ma"
.endc

.end
