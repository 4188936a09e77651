Tolvan notch depth near f0

* ==============================================================================
* notch.sp   Notch depth near f0
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../spice/tolvan.spice
.include ../spice/tolvan_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param mode=3 f0code=16 qcode=7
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

* Q code 7 is the row's depth and comes first, on the deck's own codes. The
* fine sweep keeps the grid error at the notch under 1% of the input up to
* Q code 15.
.control
set num_threads=1
save v(out) v(vcm) v(src)
foreach code 7 0 15
  alterparam qcode = $code
  reset
  ac dec 1000 10k 10meg
  let h = (v(out) - v(vcm))/(v(src) - v(vcm))
  let gain_db = db(h)
  meas ac pass_db   find gain_db at=10k
  meas ac floor_db  min gain_db from=0.5meg to=2meg
  meas ac notch_f   min_at gain_db from=0.5meg to=2meg
  let depth = pass_db - floor_db
  echo "depth_q{$code}_db = $&depth"
  if $code = 7
    wrdata notch.txt h
    let notch_mhz = notch_f/1e6
    echo "depth_db = $&depth"
    echo "notch_mhz = $&notch_mhz"
  end
end
.endc

.end
