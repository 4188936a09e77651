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
