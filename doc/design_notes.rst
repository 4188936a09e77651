===================
Tolvan design notes
===================

1 Failures met in design
========================

Each design failure met while the blocks were built is kept here with its
cause and its fix.

1.1 Gate-line buffer
--------------------

**Plain PMOS load.** A single NMOS-pair stage with a PMOS mirror load could
not meet the input range of DR12 and the offset budget together. The
pfet_01v8 source-gate voltage is 1.3 to 1.4 V, and a pfet_01v8_lvt load small
enough in threshold needs more than 1000 um2 a device for 0.7 mV of offset.
The first stage is now a folded cascode with long regular PMOS fold sources
(W=24 L=12) and low-threshold PMOS cascodes.

**Narrow sinks.** Sinks of W=1 L=2 meant for 0.25 IREF gave 1.8 to 2.4 uA over
the corners because of the narrow-width effect. Fractional sinks are now series
stacks of the W=4 L=2 unit, which track within 2%.

**Unstable when sourcing.** With a 30 uA class-A source, a 25 uA sourced load
left the NMOS output device at about 1 uA and the margin fell to -61 degrees
at typical. The source was raised to about 36 uA and the Miller zero resistor
from 5.5 kOhm to 13 kOhm, which gives at least 61 degrees.

**Sourcing at half bias.** At 0.5 IREF, as at ss_1v62_m40, the output source
gives about 18 uA, so the 25 uA sourced test load is not met there. In the
filter the line sources at most 5 uA, and the string current it sinks scales
with IREF.

1.2 Signal-ground buffer
------------------------

**Quiescent current.** With class-AB replicas at 1/10 of the output devices
the output idled at 99 uA (135 uA in all). At 1/5 it idles at 56 uA (92 uA in
all).

**Notch-mode return current.** The input pairs return their current through
VCM, about 190 uA peak at 1 MHz at ss_1v62_m40 in notch mode. The first buffer
(92 uA) had 35 to 86 Ohm at 1 MHz and let VCM move 14 to 33 mVpp. Input gm
and output idle current were raised (114 uA at tt), which gives 9 to 16 Ohm
and 1.6 to 4.5 mVpp on the vcm bench.

**Inductive output.** The closed-loop output impedance is inductive (about
1.7 uH at tt), so a plain decoupling capacitor on VCM rings at 10 to 40 MHz.
An RC damper of 200 Ohm and 51 pF on the output damps it, and a smaller
damper (20 pF) could not hold 45 degrees at ss_1v62_m40 below 120 uA.

**Compensation at the cascode node.** Miller capacitance returned to the fold
cascode source cut the impedance further and the INN probe read 70 degrees,
but the 1 MHz transient oscillated at 8 MHz. The local loop through the
11 kOhm cascode input had a pole at 17 MHz that the probe can't see. Miller
compensation with a nulling resistor is used, and the block was checked with
closed-loop load steps as well.

**Output devices at the fast corner.** A wide lvt output PMOS at L=0.35 left
the top mirror in triode at ff_1v98_85, and the class-AB replica stack left
its source in triode at ss_1v62_m40. The output PMOS is W=60, the mirror
W=20 L=1, and the NMOS side uses lvt devices.

1.3 Tuning DACs and mode switches
---------------------------------

**Resistor heads.** At narrow widths the contact head of res_high_po (about
690 Ohm at 0.35 um) is larger than the smallest f0 step (392 Ohm). The f0
string uses 2.85 um throughout (head about 114 Ohm), and the generator
subtracts the head when it sets each length.

**Q ratios over temperature.** The head resistance has no temperature
coefficient and the body has, so taps made of unequal lengths drift in ratio.
The Q string is 120 equal units, so every ratio holds at every corner.

**Mode switch resistance.** A pfet_01v8 of W=2 measured 8 to 22 kOhm at
ss_1v62_m40 with lines at 1.1 to 1.2 V. At W=4 it gives 1.3 to 2.3 kOhm at
the line levels of 1.3 to 1.5 V.

1.4 OTRA
--------

**Transresistance.** The first OTRA had R0 of 0.13 to 0.29 MOhm, because the
mirror device sat at the edge of saturation (0.21 V) under an L=0.5 cascode
and the class-AB current sources loaded the gain node. The cascode is now
gain-boosted, the class-AB currents are fed into the cascode source, and the
sink at the NMOS gate is cascoded, which gives 12.5 to 28 MOhm into 5 kOhm.

**Booster headroom.** At ss_1v62_m40 the cascode booster input had 0.09 V of
drain room and its gain fell to 23. An L=0.35 cascode (threshold about 0.1 V
lower) and standard-threshold booster inputs restore it. At ff_1v98_85 the
cascode bias diode was resized (W=0.42 L=0.5 at 2 uA) to keep 0.24 to
0.32 V across the mirror device.

**Systematic offset.** Class-AB currents mirrored from VBP and VBN did not
cancel and gave 15 to 27 mV at Z. Both are now copied from one reference,
which leaves 0.4 to 3.7 mV.

**Compensation.** Miller capacitance on the PMOS gate, or from node a to b,
took the integrator loop's gain margin below 0 dB, because the regulated
input is inductive near 300 MHz. All of Cc (about 0.9 pF) is on the NMOS gate.

1.5 Filter
----------

**Pair size.** With W/L 0.7 a pair unit and near-ideal OTRAs the middle code
gave 0.73 MHz at typical, since the mobility falls with the gate overdrive of
0.6 V. The unit is now W/L 1.0 (W=4 L=4), which gives 0.42, 1.06 and 2.43 MHz
at codes 0, 16 and 31 with ideal OTRAs.

**Load of the pairs on the OTRA outputs.** Each device of a pair conducts from
the driving node to a virtual ground with about (VA - Vt - VCM) / (VA - VB),
near 5, times the pair's conductance. OTRA1 therefore drives about 500 Ohm,
and its output stage has a gain near one. The integrating OTRAs then add
about 2.7 pF each, and OTRA2 lags as if loaded by that capacitance, which
lowered f0 to 0.71 MHz and raised the low-pass Q from 0.71 to 0.94. C1 and
C2 went from 8 to 6 units, and Cp from 0.5 pF to 1.7 pF.

**Cp with ideal OTRAs.** Cp corrects the real OTRA2. With near-ideal OTRAs the
first Cp (0.5 pF) alone lowered the low-pass Q by 9%, which showed how strong
its lead is at f0 and that it must be set with the real OTRAs in place.

**Signal ground at 10 MHz.** The first fit of lp_ac gave 110 MHz, because a
floor of -25 dB above 4 MHz pulled the full-band solve. The floor is VCM
moving with the input current that returns through it, not a path through
the filter. The fit now starts at the frequency where the phase has turned
90 degrees, and the floor is the concern of the signal-ground buffer.

1.6 Benches
-----------

**Kit cells.** The logic netlist instantiates sky130_fd_sc_hd cells, which
ngspice did not know until the kit's cell library was added to [spice]
include.

**Measures with param.** A .meas with param= that refers to another .meas
printed no value when the analysis ran from the control section. Every bench
now measures and derives its figures inside the control section.

**Probe names.** Ports of tolvan_core take the top-level net names, so the
filter nodes are xdut.bpo and xdut.lpo, not xdut.xcore.bpo.

**File names from a vector.** In q_sweep, ``wrdata q_sweep_$&code.txt`` was
read as the vector ``code.txt``, so the sixteen runs wrote nothing and the row
had no value in the first signoff run. The records are now written without an
extension.

**Operating points.** Gmin stepping fails at every operating point of the
whole circuit, and source stepping or ngspice's transient fallback finds it.
The signoff run notes the transient fallback for lp_ac, mismatch, thd, bp_q,
ringdown and vcm_notch at some corners, where a node may be unsettled. The
loops bench skips gmin stepping to save time. Which node resists Newton's
method has not been found yet.

**Ideal bench loads on VBREF.** Returning the IDAC test load to VBREF pulled
VBREF up to VDD - 0.1 V, since VBREF is a high-impedance replica. The bias
and OTRA benches return it to a copy of VBREF, as the VB buffer does in the
filter.

1.7 Ring-down at Q code 15
--------------------------

The own rows ringdown_q_min and ringdown_q_max hold the band-pass ring-down
at Q code 15 (Q = 5) within 30% at F0 = 0, 16 and 31. The attempts below were
run with bench ringdown at tt_1v80_27.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Q at F0 = 0, 16, 31
     - Result
   * - Cp 0.5 pF, C1 = C2 = 8 units
     - 9.2, 11.4, 20.2
     - decays, Q far above 5
   * - Cp 1.7 pF, 6 units
     - 5.2, 6.2, 8.7
     - decays, but the low-pass transient oscillated at 17 MHz
   * - Cp 2.2 pF, 6 units
     - 4.4, (oscillates at 21 MHz), 6.4
     - unstable
   * - Cp 1.4 pF, 6 units
     - 6.0, 7.4, 11.5
     - decays, but a 200 mVpp low-pass signal set off 18 MHz bursts
   * - Cp 1.0 pF, 6 units (as built)
     - see the results table
     - decays, Q high at F0 = 31

The damping deficit in 1/Q grows with f0, about 0.04 a MHz at typical, while
the lead from Cp is a fixed share of the pair conductance at f0. Cp can
therefore correct one code, and above 1.0 pF it costs the OTRA2 loop its
large-signal stability. Meeting the rows needs an OTRA whose output stage has
a gain well above one into the 500 Ohm pair load, which means more output
current than the supply row leaves in this cut.

1.8 Mismatch
------------

In the 40-sample run at ss, 1.62 V and 27 C the f0 shifts lean positive
(mean 8%, worst 18.6%, 11 samples over 10%). Mismatch alone should shift f0
either way, so a systematic difference between the sample runs and the
mismatch-free run (bench mismatch sets MC_MM_SWITCH to 0 for the second
analysis) is suspected and has not been examined yet.

2 Revision of the core
======================

The core was revised for corners and mismatch. The notes below keep the
failures met in that work with their cause and fix, in the order of the
blocks.

2.1 Bias and f0 tuning
----------------------

**Moderate-inversion reference.** The f0 taps did not follow mobility because
the beta multiplier runs at an inversion coefficient of about 10, and its
current rose with temperature (6.8 to 9.0 uA at ss) where 1 / (un Cox R^2)
falls. A second beta multiplier in strong inversion (nfet_01v8_lvt W=2 L=16,
K = 4, 49 kOhm) now feeds the f0 string, and the main loop is unchanged, so
the OTRA branch currents are as before. The spread of the block-bench f0
estimate at the middle code fell from 3.45 to 1.74 times over the corners
(bench bias).

**Residual temperature error.** The strong-inversion reference still gives
about 9% less f0 at 85 C than at -40 C beyond the resistor's own temperature
coefficient. Raising its overdrive from 0.42 to 0.6 V gained only 1%. The
code span was widened to cover the remainder (4.7% a step, code 31 at 4.2
times code 0).

**IDAC compliance.** The first IDAC mirror (pfet_01v8_lvt W=16 L=4 at
10 uA) lost current with less than 0.2 V across it. The outputs are now
W=32 L=2 at 5 uA each, which hold the current at 0.17 V. Because the output
sits at another drain voltage than the diode, it gives 1.83 to 1.92 times the
branch current, so the string generator takes the measured IDAC at tt
(10.8 uA).

**Margin slope.** With an lvt replica and a long XRm, the margin m rose by
64 mV from -40 C to 85 C at ss, because the replica current is PTAT. A
regular nfet_01v8 replica sits a nearly constant 0.165 V above the lvt pair
threshold and cut the rise to about 33 mV. m is 0.204 V at ss_1v62_m40 and
0.237 V at ss_1v62_85 (bench bias).

**Pair HD2 against margin.** One pair between ideal virtual grounds at
200 mVpp and 100 kHz (bench pair_hd2) has an HD2 null near m = 0.20 V at
both ss_1v62 corners, rather than an HD2 that falls steadily with m. HD2 is
-29 to -33 dB at m = 0.10 V, -48.6 to -51.7 dB at 0.175 V, about -65 dB at
0.20 V and -40 to -43 dB at 0.30 V. The floor for m is therefore about
0.175 V, and 0.20 V is the target.

**Bench vectors.** In ngspice control loops a vector made with let inside an
analysis plot is lost with destroy, and a vector named like a node (such as
idac) reads the node. The benches make their vectors before the first
analysis, fill them by index, and use names unlike any node.

2.2 Core layout
---------------

**Dummies counted as devices.** Dummies with the gate on VSS and both ends on
the input net were extracted as devices, 54 against 48 in the schematic. The
gate now also goes to the end column, so each dummy is shorted and dropped.

**Contact spacing.** Each cut was snapped to the 5 nm grid on its own, so
cuts came out 0.175 um wide and 0.165 um apart (about 2,500 errors each of
licon.2, ct.1_b and ct.2). The first cut of a row is snapped and the pitch
kept on the grid.

**Metal 2 spacing at the tracks.** Via2 landing pads on stubs 0.5 um apart
left 0.13 um between them. The stub itself is now the landing.

**Metal 3 area.** Lone 0.4 um via landing pads were under 0.24 um2. They are
now 0.5 um.

**Latch-up.** Fingers of 16 um left the top of the diffusion more than 15 um
from the body tap (Magic LU.2, LU.3). Fingers are capped at 12 um.

**Integrating capacitance on the extraction.** Magic reports about 11 fF of
plate-to-plate capacitance a unit beside the 10 x 10 um units (282 fF on
BPO to N1), and the wiring inside the OTRAs adds more. On the extracted core
f0 at the middle code fell to 0.835 MHz at typical with 25 units each, so C1
and C2 were cut to 20 units (0.980 MHz, bench lp_ac).

2.3 OTRA and operating point
----------------------------

**Output-stage gain of 3.** The plan asked for an output-stage gain A of 3 or
more into the pairs' common-mode load. An output pair of XMpo W=138 and
XMno W=150 (L=0.5) idled at 78 uA at ss_1v62_m40 (165 uA at typical) and
reached A = 3.27 with 40.9 mS per mA (bench otra_out). The integrator loop
then crossed near 300 MHz with -36 to -42 degrees of margin, and neither
7 pF of Cc on the NMOS gate nor Cc from a to G or to Z moved the crossing,
because the PMOS gate reaches Z around the floating class-AB pair. The
integrator crossover is about gm_out / (2 pi Cc), and the part of the
input-referred Miller capacitance that moves with the load is about
G_load / (2 pi f_c) whatever Cc is. A gain of 3 would need Cc near the whole
integrating capacitance, so it was dropped.

**Output stage at 1.5 times.** XMpo and XMno were widened 1.5 times (W=55.5
and 60) and the input sinks lengthened from L=16.6 to 17.7 to pay for it.
The input-referred Miller capacitance of the integrator position at
ss_1v62_m40 fell from 4.57 to 3.52 pF (bench otra), and the integrator loop
keeps 94 degrees there. The supply at typical is 1.274 mA on the schematic.

**Booster size.** A W=10 L=3 booster with a W=4 L=4 load lowered the OTRA
bench noise by 17% at typical, but its gate capacitance lowered the input's
inductive resonance and the integrator gain margin fell to -1.3 dB at
ss_1v62_m40 and -1.9 dB at ff_1v98_m40. The booster was returned to W=5 L=2.
The VCG replica sets each booster's current to that of its device at a
gate-source voltage of VCM, 0.45 uA at ss_1v62_m40 and 13 uA at ff_1v98_85,
so widening gives no more gm at cold without more current everywhere.

**Gate-line order at the operating point.** Every pair conducts as VA - VB.
During gmin stepping the shunt on the roughly 250 DAC string nodes starves
the Q string (233 kOhm) and the f0 string, so VAQ and VAF sit up to 0.66 V
below VB. The pair conductances then turn negative, the filter's DC loop
turns positive and OTRA1 latches at a rail through R1. A sweep of an ideal
VAQ at typical with code 31 shows the hysteresis: the latched branch ends in
a fold near VAQ = VB - 0.04 V, and Newton's method can't jump from it to the
linear point. Ideal sources on VAF, VAQ or TAPF let dynamic gmin stepping
converge, and ideal VB does not. A Q string of 2.85 um units (58 kOhm)
still needed the transient fallback at tt_1v80_27 and ss_1v62_m40 on the
extracted core and was not kept.

A .nodeset of every node voltage of the final solution (625 nodes) lets
direct Newton converge at once at ss_1v62_m40. Nodesets on every block but
the core fail, and so do nodesets on the core alone, so no single floating
node is to blame. A DC sweep of VDD from 0 to 1.62 V at ss_1v62_m40, which
follows the path of source stepping, shows where the order breaks. Below
1.31 V the three gate-line buffers sit at VDD. At 1.32 V VB has come off the
rail at 0.94 V while VAF is 0.90 V, and the Q tree, whose transmission gates
hardly conduct with the line near 0.9 V at that supply, leaves TAPQ and VAQ
at 0.64 V. The pairs are negative, BPO latches at 1.31 V, and the order is
normal again from 1.37 V. The fallback's state is not always settled either.
In band-pass mode at F0 = 0 and Q code 15, ss_1v62_m40, OUT starts 212 mV
below VCM and swings by 1 V for several microseconds (bench ringdown_low).

**Supply-ready hold, not kept.** A block was tried that holds TAPF and TAPQ
at VDD through two PMOS switches until the gate-line buffers can regulate. A
copy of the buffer's fold-source bias diode, a quarter of its width at the
same current, runs out of drain room just after the buffers do, and a
current comparator on it releases the hold at 1.33 to 1.47 V over the
corners. Its hold line was raised by a few nA, so that node shunts above
about 1e-9 S keep the taps held through gmin stepping. The operating point
then converged by gmin stepping in all 27 cases at tt_1v80_27 (LP, BP and
notch, F0 codes 0, 16 and 31, Q codes 0, 4 and 15; 25 had needed the
transient fallback) and in 20 of 27 at ss_1v62_m40. The seven left were BP
and notch cases at F0 codes 0 and 16, where VAQ - VB is as small as 3 mV
and the hold lets go before the gmin sag on the Q string is that small. The
block added 3 uA, and lp_ac, bp_q and supply moved by less than 0.3% at
tt_1v80_27 and ss_1v62_m40. It was not kept, because a tap hold that runs
on a few nA is a slow, leakage-sensitive node in silicon, and it still left
the cold corner on the fallback. A DC sweep of the supply at ss_1v62_m40
also fails Newton's method at 0.27 V and from 0.53 to 0.70 V, in the range
of the bias start-up and the logic, with or without the hold. That region
has not been examined.

2.4 Excess phase and Q
----------------------

The Q error of the first cut has two parts. The lag of the OTRAs grows with
f0, and the input-referred Miller capacitance differs between OTRA1 (loaded
by R1 and R7) and OTRA3 (loaded by R3), so C1 and C2 differ in effect and Q
moves with the corner. The attempts below were run with benches bp_q and
ringdown (Q code 15, F0 = 0, 16 and 31) on the schematic unless the
extracted core is named. Units are 10 x 10 um MIM units of about 0.2 pF.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figures
     - Result
   * - Cc of 4 units (OTRA1, OTRA3) and 2 units (OTRA2), Cp of 1 unit
     - bp_q Q 1.36 at tt
     - Q far above 1
   * - Cc of 2, 2 and 1 units, Cp of 3 units
     - bp_q Q 1.09, ring-down 4.9 to 6.3, notch 30.5 dB, q_sweep 3.56% at tt
     - OTRA2 loop 29 degrees (bench loops), since Cp above Cc2 cancels its
       dominant pole
   * - Cp of 5 units
     - no second-order fit at tt
     - OTRA2 oscillates
   * - Cc2 of 2 units, Cp of 1 unit, and a poly resistor of 6, 10 or 14 kOhm
       in series with C2
     - bp_q Q 1.21, 1.11 and 1.02 at tt; ring-down at 10 kOhm 6.5, 3.8 and
       2.7
     - the lead grows with f0 faster than the lag, so F0 = 31 is over-damped
       once F0 = 16 is right
   * - Cc2 and Cp of 1 unit each, 5 kOhm in series with C2
     - bp_q Q 1.14 (tt), 1.35 (ss_1v62_m40), 1.19 (ff_1v98_m40); ring-down
       3.8 to 6.5 at tt
     - the cold corners stay high
   * - as above, with the balance pair R9 (both gates on VB) on LPO
     - bp_q Q 1.10 (tt), 1.30 (ss_1v62_m40), 1.14 (ff_1v98_m40); ring-down
       within 3.5 to 6.5 at the three corners
     - ss_1v62_m40 still high, where the output stage idles lowest
   * - as above, output stage at 1.5 times, extracted core (as built)
     - bp_q Q 1.09 (tt), 1.41 (ss_1v62_m40, transient fit; 1.25 from AC),
       1.11 (ff_1v98_m40); ring-down 4.0 to 6.4 at the three corners; notch
       18.3 dB at tt
     - q_bp missed at ss_1v62_m40 and notch_depth missed

The notch needs the band-pass path exact in gain and phase at f0. The lead in
series with C2 and the balance pair shift both, and the notch fell from
30.5 dB (Cp of 3 units, no lead) to 18.3 dB. Meeting q_bp at ss_1v62_m40 and
the notch together needs an OTRA whose Miller capacitance referred to the
input is small against C at every corner, which means an output stage with a
gain well above one at cold within the supply row.

**Input pair trim for the notch, not kept.** At the notch minimum of the
extracted core (bench notch, tt_1v80_27) the response is 0.117 at -9.5
degrees against 0.96 in the pass band, so the residual is nearly real, as a
gain error in the band-pass term of the numerator gives. R4A was changed on
the schematic core with bench notch at tt_1v80_27, which gave 17.4 dB as
drawn, 8.6 dB with one half unit less (-25%), 20.4 dB with one more (+25%)
and 31.7 dB with a pair of half the unit width added (+12.5%). Solving the
three for a real residual gives the same optimum near +14%. It was not
kept, because R4A also forms the band-pass, high-pass and all-pass
responses, whose runs were not repeated, and a pair of half width does not
fit the one-size pair array of the layout. A notch-only trim pair of one
unit against R4A doubled, switched by its own line from tolvan_modesw and a
notch decode in tolvan_ctrl, is the change left to build.

2.5 Q string split
------------------

At F0 = 0 and Q code 15 the Q string put VAQ only a tenth of VAF - VB above
VB, 2.8 mV at ss_1v62_m40 (VAF - VB of 28 mV, bench bias). Half of R1, R4A
and R4B is now switched by Q[3]. From code 8 up the switched halves are
parked with both gates on VB, and the Q taps for codes 8 to 15 sit twice as
high (0.83 down to 0.20 of VAF - VB). A parked pair has no differential
conductance but keeps its common-mode load, so R1's load on OTRA1 does not
step between codes 7 and 8. Opening the halves instead (gates to VSS) would
drop that load by half and move f0 at code 8.

Bench q_sweep at tt_1v80_27 gives the same Q map as before the split within
0.6% at every code and an f0 spread of 9.10% (9.15% before). Bench dac gives
a largest Q ratio error of 0.58% at tt_1v80_27. The fraction at code 15 is
0.2, not the 0.3 of the plan, because code 8 (Q = 1.2) already needs 0.83 of
the string with a split of two. The parked halves keep their own device
mismatch, so the split halves the share of the VAQ buffer offset in G1 and
leaves the pair mismatch and the common-mode rejection error as they were.

With the split, bench ringdown gives Q from 4.05 to 6.49 at Q code 15 over
the five corners and F0 = 0, 16 and 31 (greatest 6.494 at ss_1v62_m40 with
F0 = 31 and 6.490 at ff_1v98_85 with F0 = 0), so row ringdown_q_max (6.5 at
most) is met, by a small margin, where it read 6.56 before.

2.6 Crossings
-------------

Each block bench (bias, startup, buffer, otra, otra_out, vcm, dac, pair,
pair_hd2 and core on the extracted layout) was run once with
``signoff sim`` at seven corners outside the sign-off set: ss at 1.98 V and
-40 C, ff at 1.62 V and 85 C, ff at 1.62 V and -40 C, and the passives
against the transistors (ss at 1.62 V with res and cap low at -40 C and
85 C, ff at 1.98 V with res and cap high at -40 C and 85 C). The runs used
the core before the Q string split of section 2.5, which changes none of
these benches but dac and core. Every run finished without an ngspice error,
no output sat at a rail, every headroom figure stayed positive, and the two
rows on block figures held (bias_start 7.2 to 14.2 uA, core_lp_f0 0.865 to
2.045 MHz).

The figures that moved past the sign-off corners are listed in the following
table, with the whole-circuit bench that was then run at that crossing.

=================== ====================================== ==================================
Crossing            Block bench figure                     Whole circuit at the crossing
=================== ====================================== ==================================
ss_1v98_m40         vcm least margin 42.0 deg (10 pF,      loops: buffer_pm_deg 77.4,
                    100 uA drawn), sign-off least 47.7     VCM loop 89.2 to 90.7 deg,
                                                           otra_pm_deg 63.8
ss_1v62_85 res and  vcm least margin 42.9 deg, OTRA input  loops: buffer_pm_deg 68.9,
cap low             offset 8.4 mV, f0 top tap 17.7 mV      VCM loop 71.6 to 72.5 deg,
                    under the buffer ceiling               otra_pm_deg 46.7
ff_1v62_85          vcm least margin 44.6 deg, VCM ripple  loops: buffer_pm_deg 70.6,
                    under 200 uA at 1 MHz 5.27 mVpp        otra_pm_deg 55.0; vcm_notch
                                                           2.60 mVpp
ff_1v98_85 res and  VCM ripple 5.54 mVpp                   vcm_notch 2.28 mVpp
cap high
=================== ====================================== ==================================

The block bench loads tolvan_vcm with 10 pF and draws up to 100 uA, which is
harder than the filter, and the rows buffer_phase_margin (45 deg),
otra_phase_margin (45 deg) and vcm_notch_ripple (5 mVpp) hold at these
crossings. The OTRA margin of 46.7 deg at ss, 1.62 V, 85 C with res and cap
low is the least seen anywhere. No block needed a mend, and no crossing was
added as a row.

2.7 Band-pass at F0 = 0 and Q code 15 under mismatch
----------------------------------------------------

Bench ringdown_low puts a 40 mV step into band-pass mode at F0 = 0 and Q
code 15 and records OUT for 15 us after it. It was run with 40 mismatch
samples at ss_1v62_m40 and at ff_1v98_m40 on the extracted core with the Q
string split of section 2.5 (``make ringdown-low``). A sample counts as
latched when OUT sits more than 0.5 V from VCM and moves less than 10 mV
from 14 to 17 us, and as oscillating when OUT still swings by more than
5 mV and more than 0.3 of its first swing there. The results are given in
the following table.

============= ========== ======= =========== ==================================
Corner        Rings down Latched Oscillates  Largest DC offset of OUT, ringing
============= ========== ======= =========== ==================================
ss_1v62_m40   28         6       6           271 mV
ff_1v98_m40   31         6       3           287 mV
============= ========== ======= =========== ==================================

The latched samples sit with OUT at the upper rail. Ten of the twelve took
their operating point from gmin stepping, not from the transient fallback,
so the latched state is a DC solution of the sample and not only a state
that the fallback left. At F0 = 0, VAF - VB is 28 mV at ss_1v62_m40 and
40 mV at ff_1v98_m40 (bench bias), so VAQ - VB at code 15 is 5.6 and
8 mV with the split, and R1's conductance is of the same order as the
errors that mismatch adds to it (the parked halves of R1, the balance pair
R9 and the OTRA input branches, whose DC offsets put OUT up to 287 mV from
VCM even in the samples that ring down). DR11 and DR22 are not closed. A
larger VAF - VB at code 0, which a narrower code span with a bias that
tracks mobility would give, and a finer Q split are the remedies left, and
neither has been built.

A finer split was tried as well. One more quarter of R1, R4A and R4B was
parked for codes 12 to 15 through two gates in series on Q[3] and Q[2], and
the Q taps for those codes rose four times, which puts VAQ - VB at 0.4 of
VAF - VB at code 15 (19.5 mV at tt_1v80_27, bench dac) and meets the 0.3
and 10 mV of the review. It did not help. Bench ringdown_low at
ss_1v62_m40 gave 6 latched and 8 oscillating samples of 40, against 6 and 6
with the split of two, because the parked units keep their own mismatch.
Bench ringdown read Q up to 7.87 at Q code 15 (ss_1v62_m40, F0 = 31), which
breaks row ringdown_q_max, and q_sweep gave 9.54%. It was not kept.


2.8 Distortion at 1.62 V
------------------------

Row thd_1v62 is missed at ss_1v62_m40 only (-38.9 dBc on the extracted core
in the CI run, -47.3 to -51.1 dBc at the other corners), and odd orders
dominate there. The bench thd deck was run at ss_1v62_m40 with BPO and LPO
written as well, and the harmonics were taken from the last four periods as
scripts/thd.py takes them. The input at IN is clean (HD2 -62 dBc, HD3 below
-100 dBc), so the distortion is made in the core.

================================== ======= ======= ======= =======
Run at ss_1v62_m40, OUT            THD     HD2     HD3     HD5
================================== ======= ======= ======= =======
Extracted core, 200 mVpp           -38.9   -58.2   -40.3   -46.2
Extracted core, 100 mVpp           -43.1   -52.7   -44.0   -55.2
Schematic core, 200 mVpp           -43.5   -51.3   -45.6   -51.5
Schematic core, XMsp doubled       -46.4   -46.8   -58.3   -69.1
================================== ======= ======= ======= =======

Halving the input lowered HD3 by only 3.7 dB, against the 6 dB of a weak
cubic term, and HD2 rose. One pair between ideal virtual grounds (bench
pair_hd2) gives HD3 of -44.3 to -45.0 dBc at a margin of 0.20 V at every
corner, so the pairs alone do not explain a corner that is 8 dB worse than
the others. The OTRA output stage idles at 20.7 uA at ss_1v62_m40 against
37.3 uA at typical (bench otra), and OTRA2 delivers the load current of R7
and R8 at OUT, so crossover in the class-AB stage was suspected.

**Output quiescent doubled, not kept.** XMsp, which sets the translinear
reference of the class-AB loop, was widened from W=1.6 to 3.2 in all three
OTRAs on the schematic core. HD3 at OUT fell from -45.6 to -58.3 dBc and HD5
from -51.5 to -69.1 dBc, which shows the crossover, and THD went from -43.5
to -46.4 dBc, now set by HD2. The supply current at typical rose from 1.273
to 1.401 mA (bench supply, schematic core), against the limit of 1.3 mA, so
it was not kept.

**Low-threshold reference device, not kept.** XMsp was made an
nfet_01v8_lvt (W=0.42 L=8) against the standard-threshold VBN diode, so that
the threshold difference adds more overdrive where the bias current is
small. The output stage idled at 11.9 uA at typical and 6.9 uA at
ss_1v62_m40 (bench otra), a ratio of 0.58 against 0.555 before, which is
far too little to matter, so no distortion run was made.

**Reference from the input mirror, not kept.** The input branches follow
VCM / R and fall only from 128 to 105 uA from typical to ss_1v62_m40, while
IREF falls by a third. XMsp was driven from a diode XMnr fed by a small copy
XMsr of the input mirror (pfet_01v8_lvt W=4.2 L=1 on d1). The output stage
then idled at 41.8 uA at typical, THD at ss_1v62_m40 on the schematic core
was -45.0 dBc (HD2 -47.8, HD3 -49.4 dBc) against -43.5 dBc before, and the
supply at typical was 1.297 mA (bench supply, schematic core). The gain in
THD is about 1.5 dB, which the extracted core (4.6 dB worse than the
schematic in the runs above) would not carry past -40 dBc, and the supply
had 3 uA left, so it was not kept. Meeting thd_1v62 needs the quiescent
current of the doubled run at ss_1v62_m40 without its cost at typical,
which means taking current from elsewhere in the budget of section 11.4.

2.9 Fit of f0 and Q
-------------------

scripts/fit.py took the numerator of each response as one term (k for a
low-pass, k s for a band-pass, k s^2 for a high-pass). The band-pass of this
filter also carries some low-pass, so that fit moved the poles. The peak of
the band-pass response at typical (bench q_sweep, F0 = 16) moves by 2.06%
over the sixteen Q codes, while the fit gave f0 from 0.910 to 0.993 MHz
(9.10%), and the model bench saw the same fit move f0 by several percent on
a model whose poles moved by about 0.7%. A test response of a band-pass at
0.9 MHz and Q = 0.6 with a quarter of low-pass added read 0.759 MHz and
Q = 0.47 with the old fit.

The fit now solves for a numerator of its own (b0 + b1 s + b2 s^2, with the
term of the kind set to one) and takes f0 and Q from the denominator alone.
The data of the last clean-clone CI run, fitted again with it, give the
figures in the following table. The Q of the low-pass at Q code 4 came out
0.661 to 0.709 over the corners against the setting of 0.707, where the old
fit gave 0.686 to 0.844.

================= ============ ============= ============ =================
Row               Old fit      At            New fit      At
================= ============ ============= ============ =================
main_f0_typical   1.014 MHz    tt_1v80_27    1.044 MHz    tt_1v80_27
f0_reach_low      0.659 MHz    ff_1v98_m40   0.689 MHz    ff_1v98_m40
f0_reach_high     1.259 MHz    ss_1v62_m40   1.432 MHz    ss_1v62_m40
q_bp              1.41         ss_1v62_m40   1.125        ss_1v62_m40
q_sweep_f0        9.10%        tt_1v80_27    0.40%        tt_1v80_27
f0_mismatch       75.7%        sample 12     76.3%        sample 12
================= ============ ============= ============ =================

The attempts on Q in section 2.4 were judged with the old fit.

2.10 Behavioural model
----------------------

The first model took R0 and w0 from bench otra and missed the transistors
by far more than 3%. The misses and their fixes, in the order met, are
listed in the following table (bench model at tt_1v80_27 unless named).

================================================ ===========================================
Model as fitted                                  Result and fix
================================================ ===========================================
OTRAs from bench otra, pairs as k (VA - VB) only  11.9% high. Bench otra loads the OTRA with
                                                  5 kOhm, while the pairs' common-mode load
                                                  is about 1.4 kOhm in the filter. Each OTRA
                                                  is now measured in its place, and each pair
                                                  carries gcm, the conductance of a device
                                                  whose gate is on VB, with a mirror pole on P.
as above                                          5.7% high. The OTRA decks now take each
                                                  OTRA's devices and inner capacitors from
                                                  the extracted core.
as above, at ss_1v62_m40                          10.7% off. The gain node reaches N through
                                                  the common-gate device's drain, about
                                                  550 Ohm there against 90 Ohm at typical,
                                                  and is now in the model as zn and zp.
================================================ ===========================================

With these the model was within 2.71% at every corner with the old fit of
section 2.9, and within 1.67% in the CI run with the present fit.

3 Revision after the drawn core
===============================

The third revision rebuilds the f0 reference, lowers the OTRA input errors
and adds the notch and all-pass correction pairs. The notes below keep what
was tried in that work, with the figure each attempt gave and the run that
gave it.

3.1 f0 reference
----------------

The IDAC reference was a beta multiplier with pfet_01v8_lvt mirrors, and
over 40 mismatch samples at ss, 1.62 V and 27 C its current spread 4.52%
(sigma over mean, 7.17 to 8.92 uA) and VAF - VB 4.92% (bench idac). The
mirrors are now pfet_01v8, 144/12 in two devices a side, and the NMOS pair
is built from nfet_01v8_lvt 2/20 units in series stacks (one unit against
four, K = 4) over a res_high_po_1p41 resistor of 4 x 56 um. pfet_01v8 sits
near weak inversion at ss_1v62_m40 (its threshold is 1.17 V there), so
only area lowers its error. An NMOS copy of the small device feeds a
separate pfet_01v8 diode, and four 144/4 devices drive IDAC.

The mirror gates now hold about 60 pF, and the old start-up device between
the two mirror nodes could hold the loop in a wrong state of 0.01 to 1.5 uA
while the sizes were chosen. It was replaced by a sink of about 3 x IREF
from VBN onto the PMOS diode until the NMOS side rises, and the loop reaches
90% in 1.5 to 3.4 us at every corner (bench startup).

The results over 40 samples at ss, 1.62 V and 27 C (bench idac, signoff
sim on branch bias before the merge) are an IDAC spread of 0.79% (mean
8.034 uA, 7.92 to 8.19 uA) and a VAF - VB spread of 1.19% (mean 86.0 mV).
The gap between the two is the VAF and VB buffers and the string, 0.71 to
0.76%, against 0.3% in the budget. The table below gives IDAC at code 16 at
each corner, one run of bench idac each.

============= ============= ============= ============================
Corner        Before        After         Change
============= ============= ============= ============================
tt_1v80_27    10.782 uA     10.659 uA     -1.1%
ss_1v62_m40   5.632 uA      5.609 uA      -0.4%
ss_1v62_85    9.775 uA      9.797 uA      +0.2%
ff_1v98_m40   10.720 uA     10.077 uA     -6.0%
ff_1v98_85    18.490 uA     18.719 uA     +1.2%
============= ============= ============= ============================

At ff_1v98_m40 the old lvt mirror ran its two sides 0.4 V apart in drain
voltage, and its ratio of 1.039 raised IDAC at that corner alone. The new
mirror does not, so f0 there falls by about 6% (0.648, 1.377 and 2.929 MHz
at codes 0, 16 and 31, bench lp_ac), in the direction that adds margin to
f0_reach_low. Resizing the NMOS pair left it 4 to 5% low, and it was left so.
The output keeps 158.9 mV below VDD at code 31 at ss_1v62_85 (row
idac_room). Doubling the NMOS copy gave 0.72% but cost 5.4 uA of supply,
and was not kept. The bias block draws 78.1 uA at typical against 73.2 uA
before.

3.2 OTRA input errors
---------------------

Bench otra_dc loads each OTRA input with four half units from a node at VCM
(344 to 358 uS a side, about OTRA1's load), ties Z to N through a 1 GH
inductor and reads the current that holds Z as the DC input current error
(P - N). It also prints the share of a 5 uA common-mode step that the OTRA
passes as differential current, and reads back 1 uA planted into P, which
came back as 0.985 to 1.025 uA in all 40 samples with the right sign. With
mismatch off the error is -0.070 uA. Over 40 samples at ss_1v62_m40 the
landed OTRA gave 2.34 uA of error and 0.895% of leakage (sigma), against
targets of 0.2 uA and 0.2%.

A regression of the error over the samples gives these terms: the booster
input offset (3.6 mV sigma) times the load and sinks, about 0.5 uA a mV, for
about 1.7 uA, the input current mirror 1.25 uA, the sink resistors 0.54 uA,
the input level 0.4 uA and the class-AB float current 0.18 uA. The attempts
below were run on bench otra_dc at ss_1v62_m40 with 40 samples.

**Attempt 1, sink area.** A res_high_po_2p85 body of L = 37.0 (the same
resistance, four times the area) took the sink term to 0.25 uA and the
total to 2.28 uA. A 5.73 um body took the sink term to 0.12 uA and the total
to 2.25 uA, but needs an 80 um tile and lowers the input resonance from 120.3
to 118.6 MHz. The 2.85 um body was kept at first (2.28 uA, 0.897%), but in
the whole circuit with it the ring-down Q at ss_1v62_m40 and F0 = 31 read
7.04 (bench ringdown, extracted core, with the f0 reference of section 3.1
taken out) and 7.27 (with it), against the limit of 6.5 in row
ringdown_q_max, while with the old sinks and every other change it read
6.39. The larger body's capacitance on P and N is the likely cause. The
sinks were returned to res_high_po_1p41, L = 17.7, so the OTRA is the landed
one (2.34 uA, 0.895%).

**Attempt 2, booster area.** Two replica devices in parallel gave 1.60 uA
(1.28 uA with the mirror at L = 2) but took the supply to 1.2994 mA at
typical. Four in parallel gave 1.38 uA, and the input-resonance peak rose
from 1.3 to 5.6 kOhm. Two in series, twice in parallel, gave 1.19 uA and
0.36% but put the input resonance at 39 MHz, 1.3 times the loop crossover.
A single wider or longer device moves the input level 20 to 36 mV off the
replica in tolvan_bias, a systematic error of -1.8 to -3.2 uA. None was kept.
The boosters' size is tied to that replica, so this term can only fall with
the replica and its current resized together.

**Attempt 3, mirror length.** The input mirror (lvt, whose headroom at
ss_1v62_m40 rules out pfet_01v8) at L = 2 gave 0.43% of leakage and at L = 4
0.25%, but the common-mode rejection at 1 MHz fell from 40.8 to 32.4 and
22 dB, and at L = 2 THD at ss_1v62_m40 went to -38.66 dBc with HD2 from
-57.6 to -47.5 dBc, because the mirror pole lets the pairs' even-order
common-mode current reach the output. L = 1 is kept.

Both targets are therefore missed (rows otra_input_current_sigma and
otra_cm_leakage_sigma in signoff/pending). They likely need a slow offset
loop around OTRA3 or a trim, which is not built.

The integrator's input resonance is 119.9 MHz at ss_1v62_m40 against OTRA1's
loop crossover of up to 45.7 MHz (F0 = 0, low-pass), a ratio of 2.63, so
OTRA1's sinks are already below the DR26 floor of three and cannot be
lowered. OTRA2 and OTRA3 cross at 9.0 and 11.4 MHz, and a trial at half the
sink current (53 uA) saved 103 uA an OTRA with 1.75 uA of error but 1.17% of
leakage and a resonance of 97 MHz. Giving those two positions their own
sinks needs a second OTRA subcircuit, which is not built, so no current was
moved to the output stages. The sinks still carry 104 uA at ss_1v62_m40 and
128 uA at typical, Cc is unchanged (0.4 pF on OTRA1 and OTRA3, 0.2 pF on
OTRA2), the supply is 1.2721 mA at typical and the output stages idle at
20.74 uA at ss_1v62_m40 (37.1 uA at typical). THD at ss_1v62_m40 with the
2.85 um sinks was -38.52 dBc (HD2 -57.6, HD3 -39.9 dBc, bench thd), still
crossover.

The loops bench gave an OTRA margin of 54.9, 60.8, 51.2, 61.4 and 52.3
degrees and a buffer margin of 73.9, 75.6, 78.8, 68.6 and 70.0 degrees at
tt_1v80_27, ss_1v62_m40, ss_1v62_85, ff_1v98_m40 and ff_1v98_85 with the
2.85 um sinks (schematic core, as the loops bench always probes), the worst OTRA
loop being OTRA2 at F0 = 31 everywhere.

3.3 Notch and all-pass correction
---------------------------------

The notch residual at f0 is the damping that the band-pass path has beyond
G1, about 0.13 G_F and fixed in 1/Q, so it is cancelled by a pair of fixed
size from IN into OTRA1 and not by a step in R4A. R10 is two W = 0.6,
L = 5.7 nfet_01v8_lvt devices a side (0.260 of a half unit by the model
fit), on in notch and all-pass modes from its own gate line ON10. R11 is two
W = 0.6, L = 6.65 devices a side (0.223 of a half unit), switched with R4B.
Both are opened with their gates on VSS in the other modes, and are drawn
as a common-centroid row with dummies in the core.

R10 was sized for the notch at typical and gave 51.6 dB at Q code 7 on the
extracted core, above the 34 dB aimed at. R11 at L = 5.7 put the all-pass
gain at f0, Q code 7, at -0.18 to +0.47 dB over the five corners, and at
L = 6.65 at -0.32 to +0.35 dB, centred within 0.01 dB. The recorded run
(``make notch-record``, F0 = 16, extracted core, records/notch.toml) gave
the figures below, in dB.

============ ================== ==================== ==================
Corner       Notch, Q 0 / 7 /   All-pass gain at f0, All-pass spread,
             15                 Q 0 / 7 / 15         Q 0 / 7 / 15
============ ================== ==================== ==================
tt_1v80_27   53.1 / 51.6 / 62.4 -0.28 / -0.01 / 1.35 0.37 / 0.76 / 3.79
ss_1v62_m40  40.8 / 37.3 / --   -0.20 / 0.35 / --    1.01 / 1.57 / --
ss_1v62_85   44.7 / 40.8 / 30.4 -0.08 / 0.23 / 1.88  0.48 / 0.83 / 3.59
ff_1v98_m40  50.2 / 45.1 / 35.0 -0.60 / -0.32 / 1.12 0.92 / 0.71 / 4.52
ff_1v98_85   50.5 / 41.7 / 27.6 -0.27 / 0.07 / 1.82  0.40 / 0.83 / 4.40
============ ================== ==================== ==================

At ss_1v62_m40 and Q code 15 the operating point came from ngspice's
transient fallback and the filter sat in a wrong state (a pass band of
+33.9 dB in notch mode), so those figures are not a response (dashes). The
spread is the largest minus the least all-pass gain from f0 / 10 to 4 f0.

**Parked units opened.** Opening the parked halves of R1, R4A and R4B with
both gates on VSS (DR23) was tried on the extracted core at typical.
q_sweep_f0 rose from 0.40% to 4.84%, since f0 steps up by about 4.5% between
Q codes 7 and 8, and with R9 also opened from code 8 to restore the load
balance of OTRA1 and OTRA3, to 9.14%. The parked units' common-mode
conductance acts with the OTRA input mirror's lag, so removing it moves f0.
Neither was kept, and the parked halves stay on VB.

3.4 Gate-line buffers
---------------------

The f0 string hangs from the VB buffer's output, so VAF - VB is IDAC times
the tap resistance plus the VAF buffer's offset alone, and the VB buffer's
offset cancels. Bench idac prints both terms for each sample, and over 40
samples at ss, 1.62 V and 27 C the VAF buffer's offset gave 0.68% of
VAF - VB and the tap resistance 0.23%, together 0.89% beyond IDAC. A 1 mV
gate step on each device named the contributors: the input pair 0.37 mV,
the fold sources 0.26 mV, the mirror 0.23 mV and the cascodes 0.04 mV.

In the trial the input pair went from W = 80, L = 2 to W = 320, L = 3, the fold sources
from L = 12 to L = 20, and the mirror to three W = 6, L = 15 devices in series
a side. Rz went from L = 12 to L = 33, since without it the larger pair cost
about 30 degrees of margin. The VAF buffer's offset fell from 0.588 to
0.236 mV (sigma), its share to 0.27%, and VAF - VB spreads 0.90% against
1.19% (row vaf_spread). The buffer margins in the loops bench were 63.7
degrees at ss_1v62_m40 and 64.0 at ff_1v98_m40, and each buffer still draws
52.4 uA at typical. These figures come from study runs on a tree with the
f0 reference of section 3.1.

**Attempt 1.** A pair of W = 240 with fold sources of two L = 18 in series and
Rz as before gave 0.255 mV but 33 degrees of block margin at ff_1v98_m40,
which Rz of L = 30 to 36 brought back to 54 to 60 degrees.

**Attempt 2.** Fold sources of three W = 36, L = 18 in series gave 0.158 mV and
a share of 0.296%, but put about 41 pF on the vpb bias node, which a 1.7 uA
sink discharges. The buffers then took 25 to 40 us to settle after a supply
step, and in the loops bench, whose operating point comes from ngspice's
transient fallback of about 10 us, they were still dead (loop gain -82 dB at
100 kHz), so no margin was measured. It was not kept.

**Attempt 3.** Fold sources of two W = 12 or 16, L = 18 in series gave 0.169
to 0.174 mV, but took over 9 us to start, and at ff_1v98_m40 the fold source
left saturation with the input at VDD - 0.25 V.

This buffer settles in 6 to 9 us after a supply step, which leaves little
room in a transient operating point of 10 us. In the clean-clone CI run of
0e0044c, the first with it in the whole circuit, the ring-down Q at Q code
15 read 10.0 at ss_1v62_m40 and 7.25 at ss_1v62_85 (row ringdown_q_max,
6.5 or less), against 6.39 at ss_1v62_m40 with the landed buffer and every
other change of this revision (study run of bench ringdown). The buffer was
therefore returned to its landed sizes, and the line stands at 0.89%. The
string's own 0.23% takes most of the 0.3% that the budget gives this line,
so a buffer that meets it must also start within a few microseconds.

3.5 Operating point
-------------------

**Where Newton's method is defeated.** Study decks at tt_1v80_27 on the
extracted core ran a bare operating point of the whole circuit, low-pass at
the middle codes and band-pass at F0 = 0 and Q code 15. In both, dynamic
gmin stepping reached 1e-12 S and failed at its last step, true gmin
stepping folded at 5.39e-8 S, and source stepping folded at 27.7% of the
supplies, so ngspice fell back to its transient operating point. At
5.4e-8 S the solution on the gmin path was compared with the final one.
The Q string and its tree sit at 0.64 V instead of 1.40 V, VAQ is 0.66 V
against a VB near 1.34 V, so R1 is strongly negative, and the three OTRA
gate nodes G1 to G3 sit at 1.55 to 1.70 V instead of 0.515 V. The gmin
path therefore follows a latched state of the filter, which folds away as
gmin falls, and the state at gmin = 0 is not connected to it. The band-pass
case shows the cost: its transient operating point has OUT 256 mV from VCM,
while a 10 us supply ramp of the same circuit settles within 0.1 mV
(study run of bench powerup at tt_1v80_27).

**Attempt 1, ideal gate-line buffers.** With the three buffers replaced by
ideal followers, all three methods still failed, so the buffers are not the
cause. The transient operating point then lands on the right state (OUT
1.9 mV from VCM).

**Attempt 2, a Q string of one eighth the resistance.** The string's
res_high_po_0p69 units were widened to res_high_po_5p73 (about 28 kOhm in
all, 15 uA at the top code from the VAF buffer). Gmin and source stepping
still failed at tt_1v80_27, low-pass at the middle codes. The latched branch
only moves to a larger gmin, where the OTRAs still have gain. The string was
left as it was.

**Attempt 3, VB behind a large resistor.** The VB buffer's input was fed
from VBREF through 2 MOhm and then 20 MOhm, so that under gmin VB sags with
the strings and the lines stay in order. Both failed the same way at
tt_1v80_27, low-pass at the middle codes, and with 20 MOhm the transient
operating point left OUT 67 mV from VCM, because VB had not settled.

**Nodesets.** Nodesets on VB, VAF, VAQ, the taps and the three outputs did not
change the sequence either.

The state on the gmin path is a common-mode latch. At 5.4e-8 S OUT, BPO and
LPO all sit within 30 mV of VSS, the OTRA gate nodes are high, and VCG
reads 0.65 V against 0.44 V. The 10 us ramp of section 3.6 passes through
the same state from 8.0 to 9.0 us. A likely mechanism, not yet shown by a
run, is that every pair with its output end near VSS draws common-mode
current out of both inputs of the next OTRA, beyond what its sinks carry,
so the input stage no longer rejects it.

The gmin path reaches this latch because the strings, the highest
impedances in the circuit, sag first, and the filter has no state that
forbids it. The row stays open (operating_point in signoff/pending).

3.6 Power-up
------------

Bench powerup ramps the supply and the pins from 0 to VDD in 10 us with the
filter in band-pass at F0 = 0 and Q code 15 and runs to 60 us. Study runs
of the same deck at tt_1v80_27 without mismatch, before and after the f0
reference of section 3.1 was merged, gave the same sequence. OUT settles
0.07 mV from VCM with a tail under 5 uVpp, but on the way it passes
through the common-mode latch of section 3.5.

From 6.0 to 7.5 us (VDD 1.08 to 1.35 V) VB, VAF and VAQ sit together near
0.76 V while VBREF is already at 1.13 V, because the buffers do not work
yet, and OUT, BPO and LPO fall to within 0.1 V of VSS as VCM settles at
0.31 VDD. Near 7.75 us (VDD 1.40 V) the VB buffer comes up first, and
VAF - VB falls to -189 mV and VAQ - VB to -196 mV, because TAPF and TAPQ
lag VB by 0.1 to 0.4 V while the transmission-gate trees barely conduct. The
lines are in order again by 9 us, but all three outputs stay near VSS
until about 10.5 us and the filter then rings out by about 20 us.

One attempt at ordering the lines was run. With VB's buffer fed from VBREF
through 2 MOhm, so that VB lags, VAF - VB still fell to -209 mV near
7.75 us, because VB follows its buffer as soon as the buffer starts working
and TAPF lags its tree and buffer, not VBREF. It was not kept.

The lines are therefore not in order during the ramp, and the outputs latch
low before the lines part at all, so a line order alone would not remove
the latch. No hold is built yet. The 40-sample runs at ss_1v62_m40 and
ff_1v98_m40 (make powerup) are recorded in section 3.8.

3.7 Low-pass floor above 10 MHz
-------------------------------

Bench lp_ac prints the highest low-pass gain from 10 to 100 MHz at the
middle codes, and at that frequency the gate-line differences VAF - VB and
VAQ - VB, V(VCM) and OUT against ground, each referred to the input. The
following table gives the runs at tt_1v80_27.

============================== ======== ======== ======== ======== ========
Run, tt_1v80_27                Floor    VAF - VB VAQ - VB V(VCM)   OUT
============================== ======== ======== ======== ======== ========
Schematic core                 -29.4 dB -35.8 dB -34.9 dB -30.7 dB -45.8 dB
Schematic core, 3.2 pF bypass  -30.0 dB -43.8 dB -45.4 dB -30.7 dB -50.5 dB
Extracted core                 -28.0 dB -37.1 dB -32.8 dB -29.4 dB
============================== ======== ======== ======== ======== ========

The peak lies at 94.4 MHz in every run. The bypass was two MIM capacitors
of 3.2 pF from VAF and from VAQ to VB at the top level. It took the line
differences down by 8 to 11 dB and moved the floor by 0.6 dB only, while
V(VCM) stayed at -30.7 dB. The gate lines do not carry the floor. V(VCM) moves
with the input at about the floor's level, and OUT against ground is 15 to
20 dB lower, so the floor of OUT referred to VCM is the movement of VCM
itself. The source returns to VCM in this bench, and above the VCM buffer's
bandwidth its output impedance (the damper of about 200 Ohm and the
buffer's rising output impedance) carries the input's current. The
bypass was not kept. A lower floor needs VCM held at high frequency (a
decoupling capacitor on VCM or a source that returns to a quiet reference),
which is not part of this revision.

3.8 Power-up record
-------------------

``make powerup`` runs bench powerup (section 3.6) at every corner without
mismatch and over 40 samples at ss_1v62_m40 and ff_1v98_m40, band-pass at
F0 = 0 and Q code 15, on the extracted core, with the design of the CI run
of 08d5777. The settling error is the largest distance of OUT from its own
final point (the mean from 55 to 60 us) between 50 and 60 us, and the tail
is the movement of OUT from 55 to 60 us. The corners gave the following.

============ ============ ========== ========== ============= =============
Corner       Final point  Settling   Tail       Least VAF-VB  Least VAQ-VB
============ ============ ========== ========== ============= =============
tt_1v80_27   +0.07 mV     0.008 mV   0.004 mVpp -190 mV       -196 mV
ss_1v62_m40  -5.58 mV     1.05 mV    0.68 mVpp  -379 mV       -417 mV
ss_1v62_85   -3.02 mV     0.044 mV   0.026 mVpp -73 mV        -93 mV
ff_1v98_m40  +2.72 mV     0.001 mV   0.002 mVpp -247 mV       -260 mV
ff_1v98_85   +2.90 mV     0.000 mV   0.000 mVpp -92 mV        -87 mV
============ ============ ========== ========== ============= =============

Every corner settles within 50 mV of its own final point by 50 us, but the
gate lines fall below VB during the ramp at every corner, most at the cold
ones.

The 40-sample runs are summarised in the following table. A sample is
counted at a rail when its final point lies more than 0.9 V from VCM, and as
oscillating when its tail exceeds 5 mVpp.

============ ======= ============ ========= ===================== ==============
Corner       Samples At the rail  Ringing   Settled, final points Least VAF-VB
============ ======= ============ ========= ===================== ==============
ss_1v62_m40  40      9            7         24, -479 to +174 mV   -544 mV
ff_1v98_m40  40      3            7         30, -586 to +269 mV   -371 mV
============ ======= ============ ========= ===================== ==============

At ss_1v62_m40, 5 of the 7 ringing samples miss the 50 mV settling line,
and at ff_1v98_m40 all 7 do (the worst 1144 mV). The samples at the rail
are settled there, so they pass the settling line and fail the rail test.
The run therefore fails both parts of the test at both corners. The spread
of the settled final points is of the size that OTRA3's input current error
over G2 at F0 = 0 gives (DR24). By DR23 the latched and ringing samples
should be those whose net damping at Q code 15 is negative, which neither
the line order nor a hold would change, but no run has shown that yet.

3.9 f0 mismatch
---------------

Row f0_mismatch was run in two clean-clone CI runs of this revision, 40
samples at ss, 1.62 V and 27 C, low-pass at the middle codes. Both are
attempts on the row after the core revision of section 2.

**Attempt 2, the f0 reference of section 3.1 and the buffer trial of section
3.4** (CI run of 0e0044c). Three samples gave no second-order fit (12, 28 and
39, one with OUT latched 1.08 V from VCM), the worst measured sample was
19.2% (sample 37) and the next 10.9%. The ring-down row failed in that run,
and the buffer trial was taken out.

**Attempt 3, the f0 reference of section 3.1 with the landed buffers** (CI
run of 08d5777). Of 40 samples, 37 gave a shift of 9.79% or less, with a
mean magnitude of 3.75% and an rms of 4.66%. Sample 13 read 333.7% and
samples 18 and 25 gave no fit, sample 25 with OUT latched 1.08 V from VCM.
All three come from ngspice's transient operating point, which leaves some
samples in a wrong state (section 3.5). The DC offset of OUT over the 38
samples whose fit ran has a sigma of 90 mV (mean +10 mV), of the size that
OTRA3's input current error of section 3.2 (2.07 uA sigma) gives over the
pairs' conductance at the middle code (about 20 uS).

Without the three samples the row would hold, so what is short is the
operating point and not the spread of f0. The row stays open.

3.10 Ring-down Q at Q code 15
-----------------------------

Row ringdown_q_max (6.5 or less) read 6.74 at tt_1v80_27 and F0 = 0 in the
clean-clone CI run of 08d5777, from a ring at 0.485 MHz, the low-pass f0 of
that code. With the rebuilt f0 reference of section 3.1 the operating
points of bench ringdown at F0 = 0 and 16 converge by source stepping at
that corner, where every one had come from ngspice's transient fallback
before. The same deck with the landed tolvan_bias read 4.32 at F0 = 0 from
the fallback. At ss_1v62_m40, on a tree that still had the wider OTRA sinks
of section 3.2, a study run that put the step at 12 us instead of 2 us, so
that the fallback state has longer to settle, read 7.89 at F0 = 0 against
4.93 from the same tree with the step at 2 us. The ring-down rows were therefore met before from starting
states that had not settled, and the band-pass Q at Q code 15 and F0 = 0 is
higher than the landed figures showed. The row stays open (signoff/pending),
and no attempt on the Q itself has been made yet.
