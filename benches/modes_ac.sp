Tolvan node gains in every mode at every Q code

* ==============================================================================
* modes_ac.sp   Node gains, every mode and Q code
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param mode=0 f0code=16 qcode=0
.param select=-1
.csparam select={select}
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

* One file a mode and Q code, named modes_ac_<mode>_<code>.txt, each with
* frequency and gain column pairs for IN, OUT, BPO and LPO.
.control
save v(src) v(vcm) v(in) v(out) v(xdut.bpo) v(xdut.lpo)
let mode = 0
foreach name lp hp bp notch ap
  alterparam mode = $&mode
  if select lt 0 or select eq mode
    let code = 0
    while code < 16
      alterparam qcode = $&code
      reset
      ac dec 40 10k 100meg
      let source = v(src) - v(vcm)
      let g_in  = mag((v(in) - v(vcm)) / source)
      let g_out = mag((v(out) - v(vcm)) / source)
      let g_bpo = mag((v(xdut.bpo) - v(vcm)) / source)
      let g_lpo = mag((v(xdut.lpo) - v(vcm)) / source)
      wrdata modes_ac_{$name}_{$&code}.txt g_in g_out g_bpo g_lpo
      let code = code + 1
    end
  end
  let mode = mode + 1
end
.endc

.end
