Tolvan all-pass gain at f0

* ==============================================================================
* allpass.sp   All-pass gain at f0 and its spread
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param mode=4 f0code=16 qcode=7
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

* f0 is where the phase has turned half a revolution from 10 kHz. The spread
* is the largest gain less the smallest from f0/10 to 4 f0.
.control
set num_threads=1
save v(out) v(vcm) v(src)
foreach code 7 0 15
  alterparam qcode = $code
  reset
  ac dec 200 10k 10meg
  let h = (v(out) - v(vcm))/(v(src) - v(vcm))
  let gain_db = db(h)
  let phase = cph(h)
  let turn = abs(phase - phase[0])
  meas ac f0_hz    when turn=3.14159265 cross=1
  meas ac gain_f0  find gain_db when turn=3.14159265 cross=1
  let low = f0_hz/10
  let high = 4*f0_hz
  meas ac gain_max max gain_db from=$&low to=$&high
  meas ac gain_min min gain_db from=$&low to=$&high
  let spread = gain_max - gain_min
  let f0_mhz = f0_hz/1e6
  echo "f0_q{$code}_mhz = $&f0_mhz"
  echo "gain_f0_q{$code}_db = $&gain_f0"
  echo "spread_q{$code}_db = $&spread"
end
.endc

.end
