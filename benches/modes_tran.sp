Tolvan node swings in every mode at the largest input

* ==============================================================================
* modes_tran.sp   Node swings at the largest input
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
.param amplitude=10m frequency=1meg
.param select=-1
.csparam select={select}
.include pins.inc

* Amplitude and frequency per mode and Q code, written by scripts/modes.py
.include modes_drive.inc

* ------------------------------------------------------------------------------
* Supply, source and load
* ------------------------------------------------------------------------------

Vdd     vdd  0    {vdd}
Vsrc    src  vcm  sin(0 {amplitude} {frequency})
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

* Each case settles for 20 time constants Q / (pi f0) at the nominal Q and
* f0 = 1 MHz, at least 5 us, then the peak deviation of every node from VCM
* and its mean are taken over the last three periods. One row a case goes to
* modes_tran.txt, where a measure that missed its window reads 0. A select
* of 0 to 4 runs that mode alone, so the modes can run side by side.
.control
save v(vcm) v(in) v(out) v(xdut.bpo) v(xdut.lpo)
compose quality values 0.5 0.55 0.6 0.65 0.707 0.8 0.9 1 1.2 1.4 1.7 2 2.5 3 4 5
let mode = 0
foreach name lp hp bp notch ap
  alterparam mode = $&mode
  if select lt 0 or select eq mode
    foreach code 0 2 4 7 9 11 13 15
      let amplitude = amplitude_{$name}_{$code}
      let frequency = frequency_{$name}_{$code}
      alterparam amplitude = $&amplitude
      alterparam frequency = $&frequency
      alterparam qcode = $code
      reset

      let period = 1 / frequency
      let settle = 20 * quality[$code] / (pi * 1e6)
      if settle < 5e-6
        let settle = 5e-6
      end
      let step = period / 50
      if step > 5e-9
        let step = 5e-9
      end
      let start = settle
      let stop = settle + 3 * period
      tran $&step $&stop 0 $&step

      let off_in  = v(in) - v(vcm)
      let off_out = v(out) - v(vcm)
      let off_bpo = v(xdut.bpo) - v(vcm)
      let off_lpo = v(xdut.lpo) - v(vcm)
      let dev_in  = abs(off_in)
      let dev_out = abs(off_out)
      let dev_bpo = abs(off_bpo)
      let dev_lpo = abs(off_lpo)
      meas tran peak_in  max dev_in  from=$&start to=$&stop
      meas tran peak_out max dev_out from=$&start to=$&stop
      meas tran peak_bpo max dev_bpo from=$&start to=$&stop
      meas tran peak_lpo max dev_lpo from=$&start to=$&stop
      meas tran mean_in  avg off_in  from=$&start to=$&stop
      meas tran mean_out avg off_out from=$&start to=$&stop
      meas tran mean_bpo avg off_bpo from=$&start to=$&stop
      meas tran mean_lpo avg off_lpo from=$&start to=$&stop
      set peaks = "$&peak_in $&peak_out $&peak_bpo $&peak_lpo"
      set means = "$&mean_in $&mean_out $&mean_bpo $&mean_lpo"
      echo "$name $code $&amplitude $&frequency $peaks $means" >> modes_tran.txt
    end
  end
  let mode = mode + 1
end
.endc

.end
