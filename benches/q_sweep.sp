Tolvan band-pass f0 over every Q code

* ==============================================================================
* q_sweep.sp   Band-pass response at every Q code
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param mode=2 f0code=16 qcode=0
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
save v(src) v(vcm) v(out)
let code = 0
while code < 16
  alterparam qcode = $&code
  reset
  ac dec 40 100k 10meg
  let h = (v(out) - v(vcm)) / (v(src) - v(vcm))
  wrdata q_sweep_$&code h
  let code = code + 1
end
.endc

.end
