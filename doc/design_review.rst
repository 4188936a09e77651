=====================
Tolvan design review
=====================

1 Findings
==========

The plan was reviewed before design work against the specification alone, by
hand calculation and without simulation. The findings below are the failing
cases found, with the fix taken into the plan and the bench or row that must
show the fix. Figures in the failing cases are the review's estimates. DR16
and DR17 come from a second reading of the plan, and both held when
simulated. DR18 to DR22 come from the review of the revision that followed
the first cut, again by hand calculation against the specification and the
whole plan. DR23 to DR30 come from the reviews of the revision after the
drawn core and of its notch, all-pass and stopband additions, by reading
and hand calculation, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - OTRA inputs of 1.5 kOhm common-mode resistance move with the pair
       common-mode current. Band-pass Q code 7 gives Q of 2.2 to 3.5, the
       notch falls to 1 to 14 dB, and Q code 15 oscillates.
     - Blocking
     - Regulated common-gate inputs, 50 Ohm or less up to 3 MHz at every
       corner.
     - Bench otra (rin_cm_1mhz_ohm, rin_cm_3mhz_ohm); rows q_bp,
       notch_depth, q_sweep_f0, thd_1v62
   * - DR2
     - A pair opened by VA = VB still conducts. In LP mode IN sees about
       470 Ohm with a square-law term, HD2 of -29 dBc at IN.
     - Blocking
     - Both gates of an opened pair go to VSS.
     - tolvan_modesw in every whole-circuit bench; rows thd_1v62,
       main_rejection, notch_depth
   * - DR3
     - A 200 Ohm source at IN gives -42 to -44 dBc, because the pairs draw a
       nonlinear common-mode current from IN.
     - Margin
     - IN is specified for a source of 50 Ohm or less, and every bench
       drives IN through 50 Ohm.
     - Row thd_1v62; datasheet operating conditions
   * - DR4
     - Cp equal to Cc cancels the dominant pole of the OTRA2 loop, which is
       left with 4 to 9 degrees at ff_1v98_m40, code 31.
     - Blocking
     - Cp is about 0.3 to 0.5 Cc, set on the loop bench.
     - Row otra_phase_margin at every corner; row q_bp
   * - DR5
     - A class-A output of 60 uA can't source the pair current of OTRA1,
       164 uA peak at ss_1v62_m40 for 200 mVpp.
     - Blocking
     - Class-AB output, or class A at 1.5 times the peak.
     - Rows thd_1v62 and supply_current
   * - DR6
     - Constant-gm branches fall to 0.5 to 0.6 of typical at
       ss_1v62_m40, below the common-mode current they carry.
     - Blocking
     - Every branch is sized at ss_1v62_m40.
     - Bench otra (branch currents at every corner); rows supply_current,
       thd_1v62
   * - DR7
     - The LP node swings Vin/Q below f0 and leaves 8 mV of triode margin at
       ss_1v62_m40.
     - Margin
     - R3 is four times R2 and R5, so the LP node swings Vin/(2Q).
     - Benches lp_tran and thd print the swing of every filter node
   * - DR8
     - VA - VB of 69 mV at the mismatch condition, shared buffer offsets
       averaged, IDAC missing: sigma(f0)/f0 of 3.6%.
     - Risk
     - F unit W/L of 1.4, so VA - VB is about 0.12 V; IDAC and bias in the
       budget. As built the unit is W/L 2.0, which gives 0.12 V at 1 MHz at
       typical with the real mobility.
     - Row f0_mismatch; bench mismatch prints each sample's f0
   * - DR9
     - An on pair is about 4.9 times noisier than a resistor, and the CG
       sources reach OUT: 368 uVrms against 150 uVrms planned.
     - Stretch
     - DR1, DR2 and DR8 with degenerated CG sources; budget now 210 uVrms.
     - Row noise_stretch
   * - DR10
     - About 250 AC runs and 26 transients take 98 to 136 minutes on 2 cores.
     - Schedule
     - One ngspice process a corner steps loops, modes and codes with
       alterparam.
     - Bench run times in the README; CI wall time
   * - DR11
     - At ff_1v98_m40, F0 = 0 and Q = 15, VAQ - VB is about 2.5 mV against
       an offset sigma of 1.4 mV, so about 4% of dies oscillate.
     - Lesser
     - VAQ - VB never below 10 mV.
     - Run of BP at F0 = 0, Q = 15, ff_1v98_m40 with 40 samples, outside CI
       (make ringdown-low). Not met: 6 samples latch and 3 oscillate, see
       DR22
   * - DR12
     - The reference buffer input pair needs its drains at 0.95 V or more at
       ss_1v62_85 with VA = 1.52 V, above a PMOS diode load.
     - Lesser
     - Folded or low-threshold first-stage load.
     - Bench buffer at ss_1v62_85 with 1.52 V in; row buffer_phase_margin
   * - DR13
     - At f0 the AP band-pass node reaches twice the input and the HP
       low-pass node Q times the input.
     - Lesser
     - The largest input is given per mode.
     - Datasheet table of the largest input
   * - DR14
     - The OTRA1 and OTRA3 loops cross near 180 to 400 MHz with 33 to 50
       degrees, since C1 is about 19 Cc and each input carries 0.9 pF.
     - Lesser
     - None in the plan; the loop bench covers all three loops.
     - Row otra_phase_margin
   * - DR15
     - The threshold estimates at ss_1v62_85 and ff_1v98_m40 used the wrong
       temperature coefficient.
     - Lesser
     - Table updated.
     - Headroom printed by the block benches
   * - DR16
     - Excess phase p in the OTRAs removes damping, 1/Q = 1/Qset - p, and p
       grows with f0. At Q code 15 and F0 = 31 the setting leaves too little
       damping and the filter can ring up, while an AC sweep still shows a
       normal peak and the OTRA margins, read at their own crossovers, pass.
     - Blocking
     - Own rows ringdown_q_min and ringdown_q_max: a band-pass step at Q code
       15 and F0 = 0, 16 and 31 must decay with Q within 30% of 5 at every
       corner. Cp sets the correction, limited by the OTRA2 margin.
     - Bench ringdown; rows ringdown_q_min, ringdown_q_max, q_bp
   * - DR17
     - The source at IN returns the input pairs' current through VCM. In notch
       mode IN drives R4A, R5 and R6, about 190 uA peak at 200 mVpp at
       ss_1v62_m40, against a VCM buffer rated for 100 uA. VCM, and with it
       VB and the OTRA input level, moves with the signal.
     - Blocking
     - tolvan_vcm sources and sinks 200 uA peak at 1 MHz with a class-AB
       output and an RC damper, within 5 mVpp.
     - Benches vcm and vcm_notch; row vcm_notch_ripple
   * - DR18
     - A small Cc in every OTRA raises the integrator loops' flat gain
       C1 / (Cc (1 + 1/A)) from 3.7 to 16.7 and moves their crossover from
       about 88 MHz to about 1 GHz, past the input-stage poles near 300 and
       700 MHz. OTRA1 in BP mode, F0 = 16, Q code 7, ss at 27 C keeps 5 to 9
       degrees.
     - Blocking
     - Only OTRA2 gets the small Cc. OTRA1 and OTRA3 keep a crossover near
       100 MHz with Cc (1 + 1/A) counted into C1 and C2, so tolvan_otra
       brings out its gain node and tolvan_core places each Cc. A lead with
       a fixed time constant, if needed, goes in series with C2 only.
     - Row otra_phase_margin in every mode at F0 = 0 and 31; rows
       q_sweep_f0, ringdown_q_min, ringdown_q_max
   * - DR19
     - At a VB margin m of 0.15 V the B device's node end sits in moderate
       inversion at the top of a +-0.10 V swing, and in LP mode R5 and R2
       feed OTRA3 opposite voltages, so their HD2 adds. LP, F0 = 16, Q code
       4, 200 mVpp at 100 kHz, ss_1v62_85 gives about -29 dBc.
     - Blocking
     - m of 0.20 V or more at both ss_1v62 corners, its floor from a
       single-pair HD2 bench. The input pairs R4A, R4B, R5 and R6 run A into
       P and B into N, which negates every transfer function and cancels the
       R5 and R2 terms.
     - Single-pair HD2 bench at both ss_1v62 corners; rows thd_1v62,
       thd_1v80_stretch
   * - DR20
     - At -40 C the DAC holds G rather than the pair constant, so the pairs'
       common-mode load is 4.7 to 5.9 times G at the middle code and 10 to
       13 times at F0 = 0. BP, Q = 1, F0 = 16, ss_1v62_m40 needs 460 to
       590 uA of output-stage current for A = 5, which puts typical at
       1.32 mA or more.
     - Blocking
     - C1 and C2 with Cc counted fall to about 6 pF, which cuts every load
       by 40%. The output stages are sized for A of 3 or more from their
       loads at ss_1v62_m40 and ff_1v98_m40 with F0 = 0 and 31, with gm per
       unit current taken from the output-stage bench.
     - Bench otra_out; row supply_current; bench otra (A into its filter
       load at every corner)
   * - DR21
     - The largest-input table lets nodes leave VCM +- 0.10 V. HP at Q code
       4 and 283 mVpp swings the BP node +-0.18 V at typical, and LP at Q
       code 15 swings OUT +-0.50 V at 200 mVpp.
     - Lesser
     - The largest input per mode and Q code is 200 mVpp divided by the
       largest node gain, derated by 0.95 because the full-level peaks ran
       up to 5% above the small-signal gain.
     - Benches modes_ac and modes_tran at typical (make modes), table in
       datasheet section 3
   * - DR22
     - The 10 mV floor on VAQ - VB fails by construction. At F0 = 0 and Q
       code 15 VAQ - VB is 3 to 5 mV, against about 1 mV sigma of buffer
       offset and as much again from the OTRA's common-mode rejection. BP,
       F0 = 0, Q code 15, ss_1v62_m40 oscillates near 0.4 MHz at about 1.3
       sigma.
     - Lesser
     - R1, R4A and R4B split into widths switched by Q[3], so the Q string
       fraction and VAQ - VB stay larger. As built, half of each is parked
       on VB from code 8, which doubles the fraction (0.2 at code 15, not
       the 0.3 asked) and halves the share of the VAQ buffer offset. The
       parked halves keep their common-mode load and their device mismatch.
     - Run of BP at F0 = 0 and Q code 15 with 40 mismatch samples at
       ss_1v62_m40 and ff_1v98_m40, outside CI (make ringdown-low). Not
       met: at ss_1v62_m40 6 samples latch and 6 oscillate, and a split in
       four did no better (design notes, section 2.7)
   * - DR23
     - The floor on R1's own threshold mismatch leaves out common-mode
       leakage. At F0 = 0 each half-unit device carries about 3.6 G_F of
       common-mode conductance, so an OTRA that passes 1% of its
       common-mode current as differential current adds about 0.15 G_F of
       random damping against G1 = 0.2 G_F at Q code 15. BP, F0 = 0, Q
       code 15, ss_1v62_m40 latches or oscillates in 4 to 8 of 40 samples.
     - Blocking
     - The floor is stated on the net damping conductance of the band-pass
       path, parked units are opened with both gates on VSS, and the OTRA
       bench prints the random common-mode-to-differential fraction over
       40 samples (0.2% sigma or less).
     - Bench otra_dc, row otra_cm_leakage_sigma (0.895%, in signoff/pending).
       The margin on net damping is not shown (damping_margin in
       signoff/pending), and the parked halves stay on VB, because opening
       them moved f0 by 4.5% between Q codes 7 and 8 (design notes, section
       3.3). Run dr11_run
   * - DR24
     - OUT settles at OTRA3's DC input current error over G2, 157 mV a uA
       at F0 = 0 and ss_1v62_m40, and the two input sinks of one OTRA
       differ by about 1 uA, so about three quarters of 40 samples miss
       VCM +- 50 mV with no latch at all.
     - Lesser
     - Settling is judged against each sample's own final point, and the
       OTRA's DC input current error is held to 0.2 uA sigma.
     - Bench otra_dc, row otra_input_current_sigma (2.34 uA, in
       signoff/pending, design notes section 3.2), the power-up run (make
       powerup, design notes section 3.8), and row out_offset_spread of the
       mismatch run
   * - DR25
     - Correcting the notch through the band-pass Q raises q_bp at
       ss_1v62_m40 from 1.125 to about 1.18 to 1.25, against 1.15.
     - Blocking
     - The band-pass Q is left alone, and the notch is corrected by a pair
       of its own that only the notch and all-pass modes switch on.
     - Rows notch_depth, q_bp and q_sweep_f0
   * - DR26
     - Input sinks cut to 1.3 times the common-mode current lower the
       common-gate gm by 1.2 to 1.45 times, while more output idle raises
       the integrator crossover by 1.25 to 1.45 times, and the integrator
       gain margin is already -1.3 dB at ss_1v62_m40.
     - Blocking
     - Each sink keeps a floor that holds the input resonance at three
       times the integrator loop's crossover at ss_1v62_m40, Cc of OTRA1
       and OTRA3 scales with the output stage's gm, and the loop bench runs
       at F0 = 0 and 31 before the supply is rebalanced.
     - Bench otra (input_resonance_ratio) and the loops bench at F0 = 0 and
       31, row otra_phase_margin. OTRA1's input resonance sits at 2.63 times
       its loop crossover at ss_1v62_m40, already under the floor, so no
       sink was lowered and no current was moved (design notes, section
       3.2)
   * - DR27
     - The budget lines of the revision do not hold its targets. The f0
       product weights the F units 1.06 times, the IDAC reference's NMOS
       pair alone gives 0.7 to 1.0%, and OTRA3's input current error moves
       f0 by 1.0 to 2.3%, so LP at the middle codes sits at 2.2 to 3.0%
       against a 3% line.
     - Lesser
     - 0.94% per F unit, the IDAC's NMOS pair sized with its mirrors for
       1.2% in all, and the OTRA input error carried as a measured line.
     - Rows idac_spread, vaf_spread, otra_input_current_sigma and
       f0_mismatch (design notes, sections 3.1, 3.2 and 3.4)
   * - DR28
     - A step inside R4A follows G1 and the Q code, while the notch residual
       is a damping term fixed in 1/Q. A step set at typical, F0 = 16 and Q
       code 7 gives 24 dB at Q code 0, 20 dB at code 11 and 10 dB at code 15.
     - Blocking
     - A correction pair from IN into OTRA1, gated by VAF and VB like an F
       unit, on in notch and all-pass modes, and a second unit switched with
       R4B for the all-pass.
     - Row notch_depth, and benches notch and allpass at Q codes 0, 7 and 15
       (make notch-record, design notes section 3.3)
   * - DR29
     - OTRA2's share of the Q error cancels in the notch but enters the
       all-pass once, so a rule on the band-pass gain does not predict
       either away from typical. At ss_1v62_m40 with both units sized at
       typical the all-pass gain at f0 reaches +2.1 to +3.8 dB.
     - Lesser
     - The notch unit is sized from the notch depth at typical for 34 dB,
       the all-pass unit from the centre of the all-pass gain's five-corner
       spread, and both figures are recorded at every corner and at Q codes
       0, 7 and 15.
     - Benches notch and allpass at every corner and at Q codes 0, 7 and 15
       (make notch-record, records/notch.toml, design notes section 3.3)
   * - DR30
     - OTRA2 does not integrate, so about 4 fF of net coupling from IN into
       its inputs gives -32 dB at 30 MHz. The gate lines were the likely
       path.
     - Lesser
     - A 10 to 100 MHz low-pass sweep prints the gate-line differences and
       V(VCM) beside OUT, and the lines are bypassed to VB only if they
       carry the floor.
     - Row stopband_floor (bench lp_ac, no limit). The sweep shows VCM
       carrying the floor, -29.5 dB against -37.1 and -32.8 dB on the
       lines at 94.4 MHz on the extracted core, and a 3.2 pF bypass moved
       it by 0.6 dB on the schematic core, so no bypass was built (design
       notes, section 3.7)
