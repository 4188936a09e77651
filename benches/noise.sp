Tolvan low-pass output noise, 1 kHz to 10 MHz

* ==============================================================================
* noise.sp   Low-pass output noise, 1 kHz to 10 MHz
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
noise v(out,vcm) vsrc dec 20 1k 10meg
setplot noise2
let uvrms = onoise_total * 1e6
echo "out_noise_uvrms = $&uvrms"
.endc

.end
