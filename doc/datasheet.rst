================
Tolvan datasheet
================

1 Description
=============

Tolvan is a tunable universal biquad for the receive front end of a
power-line modem, in SKY130 on one supply of 1.62 to 1.98 V from -40 to 85 C.
It serves as the anti-alias low-pass filter and, in notch mode, as a trap for
one interferer. It is a Fleischer-Tow biquad of three operational
transresistance amplifiers (OTRAs) whose resistors are MOS-C pairs of
nfet_01v8_lvt devices in triode. Each pair gives a conductance

    G = un Cox (W/L) (VA - VB)

from the difference of its two device currents, so f0 is tuned by the gate
lines VAF and VB and Q by VAQ, all driven from resistor-string DACs. With
C1 = C2 = C (integrating capacitors plus the OTRA's own share), f0 = G_F / (2 pi C)
and Q = G_F / G1, and the five responses are selected by switching the input
pairs R4A, R4B, R5 and R6.

The blocks are connected as shown in the following diagram.

::

                   +------------------------------------------------+
    IN  ---------->| tolvan_core: OTRA1 (lossy integrator, C1)      |----> OUT
    (50 Ohm, VCM)  |             OTRA2 (summing amplifier, Cp)      |
                   |             OTRA3 (integrator, C2), the pairs  |
                   +------------------------------------------------+
                        ^ VAF VAQ VB            ^ gate lines of R4A R4B R5 R6
                        |                       |
      tolvan_dac_f0 --> 3 x tolvan_buffer --> tolvan_modesw <-- ON*, Q[3]
      tolvan_dac_q  -->                           ^
            ^ IDAC, VBREF                         |
      tolvan_bias --> VCG VBN VBP           tolvan_ctrl <-- EN MODE[2:0] F0[4:0] Q[3:0]
            |
      tolvan_vcm ----------------------------------------------------------> VCM

Every block is a hand-written SPICE netlist of kit devices, and the control
logic is synthesised onto sky130_fd_sc_hd. The filter core (three OTRAs,
the pairs and the capacitors) is drawn, and every whole-circuit figure below
comes from its Magic extraction with the other blocks as schematics with
estimated wire loads.

2 Pins
======

The pins of the IP are listed in the following table.

========== ========== =========================================================
Pin        Direction  Description
========== ========== =========================================================
VDD        supply     1.62 to 1.98 V
VSS        supply     ground
IN         input      signal, referred to VCM, from 50 Ohm or less
OUT        output     filter output, referred to VCM
VCM        output     signal ground, 4/13 of VDD, and the return of IN
EN         input      high to run, low to open every pair and turn the bias off
MODE[2:0]  input      response, table in section 4
F0[4:0]    input      f0 code, 0.49 to 2.20 MHz at typical, 5.0% a step
Q[3:0]     input      Q code, table in section 4
========== ========== =========================================================

3 Operating conditions
======================

Every bench drives and loads the IP as given in the following table.

============================ ============================================
Condition                    Value
============================ ============================================
Supply                       1.62 to 1.98 V
Temperature                  -40 to 85 C
Process corners              tt, ss (high R and C), ff (low R and C)
Source at IN                 50 Ohm, referred to VCM
Load at OUT                  2 pF to VSS and 50 kOhm to VCM
Largest input                per mode and Q code, table below
============================ ============================================

The source impedance matters because every on pair draws a nonlinear
common-mode current from IN, and that current returns through VCM.

The largest input keeps IN, OUT, BPO and LPO within VCM +- 0.10 V. It is
0.95 times 200 mVpp divided by the largest gain of any of these nodes, and
it is given in mVpp at F0 = 16 in the following table. The gains come from
bench modes_ac at tt_1v80_27 on the extracted core, and bench modes_tran
then drove every mode at Q codes 0, 2, 4, 7, 9, 11, 13 and 15 with a sine of
that amplitude at the frequency of the largest gain, or at the nearer edge
of 0.1 to 10 MHz where that frequency lies outside (``make modes``). Every
node stayed within 100 mV of VCM, the closest being OUT in notch mode at Q
code 9 with 99.5 mV. An earlier run without the factor of 0.95, before the
Q string split, put every case 0.1 to 5.1 mV over, because the nodes sit up
to 2.8 mV off VCM and the peaks at full level run up to 5% above the
small-signal gain.

====== === === === === === === === === === === === === === === === ===
Q[3:0]   0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15
====== === === === === === === === === === === === === === === === ===
LP     191 191 191 191 191 190 183 172 152 136 116 101  84  72  56  46
HP     172 168 165 161 157 150 143 136 124 114 101  90  76  66  53  44
BP     194 194 194 194 194 194 194 194 194 194 194 194 194 194 194 194
notch  197 197 197 197 197 197 197 197 197 196 193 191 189 188 186 183
AP     102 106 106 107 107 108 109 110 112 113 116 119 123 128 137 145
====== === === === === === === === === === === === === === === === ===

4 Control
=========

The response is selected by MODE as given in the following table. Codes 5 to
7 act as low-pass, and with EN low every pair is open and the bias is off.
EN low does not switch off the OTRAs' output stages, so the IP can keep
drawing supply current with EN low, and that current is not specified.

===== ========= ============================
MODE  Response  Input pairs on
===== ========= ============================
0     low-pass  R5
1     high-pass R4A, R6
2     band-pass R4A
3     notch     R4A, R5, R6, R10
4     all-pass  R4A, R4B, R5, R6, R10, R11
===== ========= ============================

R10 and R11 are correction pairs from IN into OTRA1, gated by VAF and VB
like an F unit, 0.26 and 0.22 of a half unit. They add the damping that the
band-pass path has beyond G1 (about 0.13 G_F, fixed in 1/Q), so the notch
and the all-pass hold at every Q code without a change to the band-pass Q.
R10 has its own gate line ON10 from the decode, and R11 switches with R4B.

The Q code sets VAQ on a passive string between VB and VAF, and the row
Q nominal of the table below is 0.5 / a, from the tap ratio a. At F0 = 16
the Q fitted to the band-pass response falls short of 0.5 / a from code 11
up, by more at the higher codes, and at code 15 the fitted Q falls as the
f0 code rises. Bench q_sweep prints the fitted Q of every code at
F0 = 16, and no row holds those figures against the table; rows
ringdown_q_min and ringdown_q_max of section 5 hold the Q at code 15
measured from a ring-down. From code 8 up, Q[3] parks half of R1, R4A and
R4B with both gates on VB and the tap ratio doubles, which keeps VAQ - VB
twice as far from zero at the high Q codes.

========= ==== ==== ==== ==== ===== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====
Q[3:0]    0    1    2    3    4     5    6    7    8    9    10   11   12   13   14   15
Q nominal 0.50 0.55 0.60 0.65 0.707 0.80 0.90 1.00 1.20 1.40 1.70 2.00 2.50 3.00 4.00 5.00
a         1.00 0.91 0.83 0.77 0.71  0.63 0.56 0.50 0.83 0.72 0.59 0.50 0.40 0.33 0.25 0.20
========= ==== ==== ==== ==== ===== ==== ==== ==== ==== ==== ==== ==== ==== ==== ==== ====

The middle codes are F0 = 16 with Q = 4 in low-pass mode, and F0 = 16 with
Q = 7 in band-pass and notch modes.

The control block tolvan_ctrl is combinational. It decodes MODE into the
four pair enables, passes F0 and Q to the DAC switch trees as true and
complement selects, and drives PD, which turns tolvan_bias off when high.
With EN low PD is high, every pair enable is off and the F0 and Q selects
are at code 0, whatever MODE, F0 and Q are. The codes come from the modem's
registers, and the block's share of the 20 ns register clock is 4 ns, with
8 ns each in the modem before and after it. It is mapped onto
sky130_fd_sc_hd by Yosys for the whole-circuit benches, and placed and routed
by the stock OpenROAD flow on a 60 x 60 um die (105 cells with taps and the
flow's buffers, 27% utilization). The timing of the routed block with a 5%
derate is given in the following table (bench ctrl_flow, kit views
ss_n40C_1v60 and ff_n40C_1v95, the nearest that the PDK has to 1.62 and
1.98 V).

====== ============ ==========
Corner Setup slack  Hold slack
====== ============ ==========
slow   0.67 ns      1.11 ns
fast   2.91 ns      0.34 ns
====== ============ ==========

5 Performance
=============

The figures below were made by ``signoff run signoff/tolvan.toml`` in the CI
run on a clean clone of commit 08d5777 on 2026-12-25 at the five corners of
section 3, with the core as its Magic extraction and the other blocks as
schematics with estimated wire loads. Bench loops probes the core's
schematic. Row model_f0 compares the Verilog-A model of section 10 with that
circuit, and the logic rows judge tolvan_ctrl as RTL, as its Yosys netlist
and as the block routed by the stock OpenROAD flow. f0 and Q are the poles
of a second-order fit to each response. The worst corner is named in each
row, and rows marked own are the project's additions to the specification.

======================== ========================== ======================= ===================== ========
Row                      Limit                      Worst figure            At                    Status
======================== ========================== ======================= ===================== ========
main_f0_typical          0.9 to 1.1 MHz             1.031 MHz               tt_1v80_27            met
main_rejection           20 dB or more              30.3 dB                 ff_1v98_85            met
f0_reach_low             0.8 MHz or less            0.649 MHz               ff_1v98_85            met
f0_reach_high            1.25 MHz or more           1.426 MHz               ss_1v62_m40           met
f0_mismatch              10% or less, 40 samples    333.7% in one sample,   ss, 1.62 V, 27 C      missed
                                                    two with no fit
thd_1v62                 -40 dBc or less            -38.9 dBc               ss_1v62_m40, 1.62 V   missed
q_bp                     0.85 to 1.15               1.126                   ss_1v62_m40           met
q_sweep_f0               3% or less                 0.38%                   tt_1v80_27            met
notch_depth              30 dB or more              51.7 dB                 tt_1v80_27            met
supply_current           1.3 mA or less             1.278 mA with no input  tt_1v80_27            met
                                                    signal
otra_phase_margin        45 deg or more             51.2 deg                ss_1v62_85            met
buffer_phase_margin      45 deg or more             67.7 deg                ff_1v98_m40           met
bias_start               2 uA or more               6.80 uA                 ss_1v62_m40           met
thd_1v80_stretch         -50 dBc or less, stretch   -51.3 dBc               tt_1v80_27            met
noise_stretch            250 uVrms or less, stretch 1812 uVrms              tt_1v80_27            missed
model_f0                 3% or less (model)         1.74%                   ff_1v98_85            met
logic_bench              0 failures                 0                       (logic)               met
logic_reset              0 unknown outputs          0                       (logic)               met
logic_routed             0 violations               0                       (logic)               met
logic_slack              0 ns or more               0.34 ns                 fast corner, hold     met
ringdown_q_min           3.5 or more, own           4.04                    ss_1v62_85            met
ringdown_q_max           6.5 or less, own           6.74                    tt_1v80_27            missed
vcm_notch_ripple         5 mVpp or less, own        3.00 mVpp               ss_1v62_m40           met
stopband_floor           none, own                  -26.1 dB                ss_1v62_m40           measured
idac_spread              1.2% or less, own          0.79%                   ss, 1.62 V, 27 C      met
vaf_spread               1.2% or less, own, stretch 1.19%                   ss, 1.62 V, 27 C      met
idac_room                150 mV or more, own        158.9 mV                ss_1v62_85            met
otra_input_current_sigma 0.2 uA or less, own        2.07 uA                 ss_1v62_m40           missed
otra_cm_leakage_sigma    0.2% or less, own          0.94%                   ss_1v62_m40           missed
otra_dc_known_answer     0.95 to 1.05 uA, own       1.02 uA                 ss_1v62_m40           met
out_offset_spread        none, own, stretch         not measured            ss, 1.62 V, 27 C      see below
======================== ========================== ======================= ===================== ========

The figure of every row at each corner is given in the following table,
written by scripts/results_table.py from the run's values. Where a row has
more than one figure at a corner, the one nearest its limit is shown, and
for a row with no limit the greatest. The mismatch rows are run at ss, 1.62 V
and 27 C, and are printed under ss_1v62_m40, the corner whose process and
supply they share. Rows f0_mismatch and out_offset_spread gave no figure,
because in two of the 40 samples the fit of the response failed.

======================== ========== =========== ========== =========== ==========
Row                      tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_m40 ff_1v98_85
======================== ========== =========== ========== =========== ==========
f0_reach_low             0.4916     0.3256      0.3514     0.6476      0.6492
f0_reach_high            2.203      1.426       1.532      2.93        2.901
thd_1v62                 -50.96     -38.89      -47.3      -48.32      -47.1
thd_1v80_stretch         -51.35     -           -          -           -
noise_stretch            1812       -           -          -           -
q_bp                     0.9528     1.126       0.9612     0.971       0.9568
q_sweep_f0               0.3773     -           -          -           -
notch_depth              51.7       -           -          -           -
supply_current           1.278      -           -          -           -
main_f0_typical          1.031      -           -          -           -
main_rejection           32.45      31.14       34.37      30.68       30.27
otra_phase_margin        55.12      60.77       51.22      62.1        52.15
buffer_phase_margin      72.96      74.76       77.43      67.71       68.94
bias_start               10         6.798       9.021      10.74       14.51
model_f0                 0.2616     0.7272      0.4629     1.34        1.741
logic_bench              0          -           -          -           -
logic_reset              0          -           -          -           -
logic_routed             0          -           -          -           -
logic_slack              0.3432     -           -          -           -
ringdown_q_min           4.093      4.536       4.044      4.428       4.798
ringdown_q_max           6.737      6.394       6.497      5.507       6.494
vcm_notch_ripple         1.207      2.995       1.548      0.9183      1.747
stopband_floor           -27.72     -26.11      -26.4      -28.73      -29.6
idac_spread              -          0.0079      -          -           -
vaf_spread               -          0.01193     -          -           -
idac_room                252.8      191.9       158.9      372.2       268.5
otra_input_current_sigma -          2.074       -          -           -
otra_cm_leakage_sigma    -          0.9412      -          -           -
otra_dc_known_answer     -          1.02        -          -           -
======================== ========== =========== ========== =========== ==========

At typical the low-pass f0 is 0.492, 1.034 and 2.20 MHz at codes 0, 16 and
31 (bench lp_ac), and the band-pass Q at code 7 is 0.953 (bench bp_q).

In the mismatch run, 37 of the 40 samples gave an f0 shift of 9.79% or less
(mean magnitude 3.75%, rms 4.66%). Sample 13 read 333.7%, and samples 18 and
25 gave no fit, 25 with OUT 1.08 V from VCM. All three start from ngspice's
transient operating point in a wrong state. Over the 38 samples whose fit
ran, the DC offset of OUT from VCM at the middle codes has a sigma of 90 mV
and a mean of +10 mV. Over 40 samples at ss, 1.62 V and 27 C the IDAC
current spreads 0.79% and VAF - VB 1.19% (sigma over mean, bench idac).

The rows that are missed are listed in the following table with their best
figure and their cause. The attempts made on each are kept in
doc/design_notes.rst, and each row stands in signoff/pending.

======================== ===================== ==========================================================
Row                      Best figure           Cause
======================== ===================== ==========================================================
f0_mismatch              37 of 40 within       Three samples start from a transient operating point in a
                         9.79%                 wrong state (sections 3.5 and 3.9 of the notes).
thd_1v62                 -38.9 dBc at          Crossover in the class-AB output stage of the OTRAs,
                         ss_1v62_m40           which idles at 20.7 uA there against 37.3 uA at typical.
                                               Doubling it gave -46.4 dBc on the schematic core but
                                               1.40 mA of supply at typical (section 2.8 of the notes).
ringdown_q_max           6.74 at tt_1v80_27    The operating point at F0 = 0 now converges by source
                                               stepping, and the settled band-pass Q at Q code 15 is
                                               higher than earlier runs from unsettled states showed
                                               (section 3.10).
otra_input_current_sigma 2.07 uA               The boosters' input offset and the input mirror
                                               (section 3.2).
otra_cm_leakage_sigma    0.94%                 The input mirror's ratio error (section 3.2).
noise_stretch            1812 uVrms            The boosters of the regulated OTRA inputs and their loads
                         (stretch)             make 83% of one OTRA's output noise (bench otra at
                                               tt_1v80_27).
======================== ===================== ==========================================================

6 Curves
========

The low-pass response at the lowest, middle and highest f0 codes is shown
below (bench lp_ac at tt_1v80_27 on the extracted core, run by ``make plots``
with ``signoff sim``). Above about 10 MHz the response rises to a floor.
Bench lp_ac prints it as row stopband_floor, the highest gain from 10 to
100 MHz at the middle codes, which is -27.7 dB at 94.4 MHz at tt_1v80_27 on
the extracted core in this run. At that frequency V(VCM) moves at -29.2 dB
of the input, while VAF - VB and VAQ - VB are at -37.1 and -32.7 dB and OUT
against ground at -44.0 dB. The floor is VCM
itself, which carries the source's return current above the VCM buffer's
bandwidth, so OUT referred to VCM shows the movement of VCM. On the
schematic core, 3.2 pF of MIM from VAF and VAQ to VB moved the floor by
0.6 dB only, so the gate lines are not bypassed (design notes, section
3.7). A board that needs a lower floor must hold VCM at high frequency.
The PNG files are written by scripts/plots.py.

.. image:: lp_response.png

The band-pass response at five Q codes is shown below (bench q_sweep at
tt_1v80_27 on the extracted core, from the same run).

.. image:: bp_q_codes.png

The notch response at the middle codes is shown below (bench notch at
tt_1v80_27 on the extracted core, from the same run). The correction pair
R10 is on, and the depth is 51.7 dB in the CI run of section 5.

.. image:: notch_response.png

The spectrum of the low-pass output for 200 mVpp at 100 kHz is shown below
(bench thd at tt_1v80_27 on the extracted core, from the same run, the first
nine harmonics of the last four periods). THD is -51.3 dBc there, and HD2
leads.

.. image:: thd_spectrum.png

7 Blocks
========

The blocks and their supply currents at tt_1v80_27 are listed in the
following table. Every branch is sized at ss_1v62_m40, where the
constant-gm current is least.

============= ===================================================== =========
Block         Function                                              Current
============= ===================================================== =========
tolvan_otra   regulated common-gate inputs, boosted cascode mirror, 314 uA
              class-AB output, gain node G brought out (three)
tolvan_pair   MOS-C half unit, nfet_01v8_lvt W=4.2 L=6 a device     none
tolvan_core   three OTRAs, 26 half units (6 switched by Q[3]),      see OTRA
              correction pairs R10 and R11, C1 = C2 = 20 units of
              0.2 pF, Cc, Cp, 5 kOhm lead in series with C2
tolvan_modesw transmission gates to the gate lines, to VB (parked)  none
              or to VSS
tolvan_dac_f0 32-tap res_high_po string on VB, fed by IDAC          10.8 uA
tolvan_dac_q  16-tap res_high_po string from VB to VAF              0.5 uA
tolvan_buffer two-stage buffer for VAF, VAQ and VB (three)          52 uA
tolvan_vcm    4/13 divider, class-AB buffer with RC damper          114 uA
tolvan_bias   beta multiplier with start-up, strong-inversion IDAC  78 uA
              reference (pfet_01v8 mirrors, K = 4), VB and VCG
              replicas
tolvan_ctrl   combinational decode, sky130_fd_sc_hd cells           leakage
============= ===================================================== =========

OTRA, buffer and VCM currents are from their block benches (otra, buffer,
vcm) and the bias current from bench bias, all at tt_1v80_27.

8 Layout
========

The core is drawn by layout/core.py with klayout.db and measures 314 x 246 um
(0.077 mm2). Each pair is a common-centroid ABBA group with a dummy at each
end, the pairs share one array of seven rows, the correction pairs R10 and
R11 have a row of their own, and C1, C2, Cc and Cp are
arrays of one 10 x 10 um cap_mim_m3_1 unit. The gate lines run on metal 2
beside the pair array, the OTRAs are stacked on the right, and the P and N
trunks of each OTRA run side by side on metal 3. The layout is clean in
KLayout's and Magic's DRC and matches the schematic in Netgen
(``signoff run signoff/tolvan_core.toml``).

.. image:: core_layout.png

9 Verification
==============

Every figure is judged by ``signoff run signoff/tolvan.toml`` at the corners
of section 3, and the drawn core alone by ``signoff run
signoff/tolvan_core.toml``. Only the last line SIGNOFF PASS is a sign-off. Figures
not yet met, and parts not yet built, are listed in signoff/pending, which
CI prints after every run.

The logic is checked by two Icarus testbenches and the flow. Bench ctrl_sim
applies all 8192 combinations of EN, MODE, F0 and Q and compares every
output with a reference model of the decode, and bench ctrl_reset starts
from unknown inputs with EN low and raises EN after the codes are set, and
counts every unknown output. Both run on the RTL, on the netlist that Yosys
maps in the run folder, and on the SPICE netlist that the analog benches
simulate, read back as kit cells. Three planted faults are caught in CI: the
start-up pull-up of the bias left off (row bias_start), MODE 3 decoded as
band-pass (row logic_bench) and the balance pair R9 with one gate on VAF
instead of VB (row model_f0, 24.4 to 26.0% at the five corners in the CI
run).

Runs too long for CI are kept as make targets, with configurations in
records/. They are listed in the following table with their last results.

====================== ============================================== ================================
Target                 Run                                            Result
====================== ============================================== ================================
``make modes``         every mode and Q code at F0 = 16, AC for the   every node within VCM +- 0.10 V
                       largest input, then a sine at that input       at the table of section 3
                       (tt_1v80_27)
``make ringdown-low``  band-pass at F0 = 0 and Q code 15, 40          6 latch and 6 oscillate at
                       mismatch samples at ss_1v62_m40 and            ss_1v62_m40, 6 latch and 3
                       ff_1v98_m40                                    oscillate at ff_1v98_m40
``make model-maps``    the model over every mode, F0 code and Q code  f0 0.49 to 2.09 MHz at Q code 8,
                       with the parameters of bench model at          Q 0.49 to 3.78 at F0 = 16, in
                       tt_1v80_27                                     every mode
``make model-thd``     the model with the pairs' terms from bench     THD -57.3 dBc, harmonics from the
                       pair_hd2, 200 mVpp at 100 kHz, 64 periods      sixth at -130 dBc and below
                       (tt_1v80_27)
====================== ============================================== ================================

10 Behavioural model
====================

model/tolvan.va is a Verilog-A model of the filter for OpenVAF, with the
pins of the IP in the order of spice/tolvan.spice, so that it can stand in
for the subcircuit in a system deck. ``make build`` compiles it into
build/model/tolvan.osdi, which a deck loads with ``pre_osdi``, and its
parameters go on the ``.model`` card. The control pins are read as logic
levels against VDD / 2, EN low holds every OTRA output at VCM, and VCM is
driven at 0.309 VDD.

Each OTRA gives an output R0 / (1 + s/w0) times the current into P less the
current into N, and the current into P first passes a mirror pole wm, which
is how common-mode input current reaches the output. Each input is a
resistance rin to VCM, and the difference current also appears at N times zn
and at P times zp, because the gain node reaches N through the drain of its
common-gate device. Each pair is two conductances, gcm + k (VA - VB) from
its driving node into N and gcm into P, so the common-mode load of every
pair reaches the OTRA inputs as in the circuit. The gate lines are
VAF - VB = dv16 f0_tap(F0) and VAQ - VB = q_tap(Q) (VAF - VB), with the
tables in model/tolvan_taps.va written by scripts/model_taps.py from the
string DACs. C1, C2, the lead resistor in series with C2 and Cp complete
the Fleischer-Tow circuit of section 1.

Bench model (scripts/model.py) fits the parameters for one corner from
block decks of its own, as listed in the following table.

=================== ==================================================================
Parameter           Fitted from
=================== ==================================================================
dv16                bias, both strings and the three gate-line buffers at F0 = 16
k, gcm              one half-unit pair on VB and VB + dv16, drain 10 mV about VCM
r0, w0, wm          each OTRA with its loop closed only at DC and loaded by the pairs,
(each OTRA)         capacitors and pin load of its place at F0 = 16 and Q = 8. R0 is
                    read at 1 Hz, w0 from the transresistance into N at 1 MHz, and wm
                    from the lag of the output for current into P behind that into N
zn, zp, rin         the input voltages of the same runs at 1 MHz, parts in phase
c1, c2, cp, rlead   the capacitors and the lead resistor of the core under test,
                    extracted coupling between the same nets included, measured alone
=================== ==================================================================

The OTRA decks take each OTRA's devices and inner parasitic capacitors from
the extracted core, so the fit follows the drawn circuit. The bench then
runs the model and the whole transistor circuit through the same low-pass
AC sweep at F0 = 16 and Q = 8 and fits both with scripts/fit.py, and row
model_f0 holds the two f0 within 3%. The CI run of section 5 gave the
figures in the following table (bench model, about 130 to 180 s a corner).

============ ========== =============== ========= ========= ============
Corner       Model f0   Transistor f0   Error     Model Q   Transistor Q
============ ========== =============== ========= ========= ============
tt_1v80_27   1.038 MHz  1.037 MHz       0.14%     1.12      1.11
ss_1v62_m40  0.690 MHz  0.682 MHz       1.18%     1.30      1.23
ss_1v62_85   0.721 MHz  0.725 MHz       0.59%     1.13      1.12
ff_1v98_m40  1.470 MHz  1.453 MHz       1.20%     1.13      1.11
ff_1v98_85   1.303 MHz  1.325 MHz       1.67%     1.11      1.12
============ ========== =============== ========= ========= ============

Without zn and zp the model runs 11% high at ss_1v62_m40, where zn is about
550 Ohm against 90 Ohm at typical. The parameters are fitted at the middle
codes, so the load that the pairs put on each OTRA output, which moves the
Miller capacitance, is that of F0 = 16 at every code. ``make model-maps``
runs the model with the typical parameters over every mode, F0 code and Q
code and writes f0 and Q of its two slowest poles to records/model_maps.toml.

The pairs' distortion can be added as g2 and g3, the second- and
third-order terms of each pair's difference current in its drain voltage,
which are zero unless given and leave every AC figure alone. ``make
model-thd`` takes them from bench pair_hd2 at tt_1v80_27 (one pair between
ideal virtual grounds, 200 mVpp, margin 0.20 V, HD2 -59.8 and HD3 -45.0 dB)
and runs the model in low-pass mode at the middle codes with 200 mVpp at
100 kHz for 64 periods. The record (records/model_thd.toml) gives a THD of
-57.3 dBc, nearly all HD3, with harmonics from the sixth down at -130 dBc
and below. The transistor bench thd gives -51.4 dBc at the same corner, so
about 6 dB of the distortion comes from the OTRAs, whose output stage the
model holds linear.
