Two-pole amplifier in unity feedback, known loop gain

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* A0 = 100, first pole 1/(2 pi R1 C1), second pole 1/(2 pi R2 C2)
.param c2=15.9p

* ------------------------------------------------------------------------------
* Amplifier with its probe at the output
* ------------------------------------------------------------------------------

.subckt amplifier ref out
G1   0    a    ref out  1m
R1   a    0    100k
C1   a    0    1p
E2   b    0    a   0    1
R2   b    lpx  1k
C2   lpx  0    {c2}
Ilp  0    lpx  dc 0 ac 0
Vlp  lpx  out  dc 0 ac 0
Cin  out  0    1f
.ends amplifier

Vref ref  0    dc 0.5
X1   ref  o    amplifier

* ------------------------------------------------------------------------------
* Voltage, then current injection
* ------------------------------------------------------------------------------

.control
alter v.x1.vlp acmag=1
ac dec 50 1k 1g
wrdata run_v.txt v(x1.lpx) i(v.x1.vlp)
alter v.x1.vlp acmag=0
alter i.x1.ilp acmag=1
ac dec 50 1k 1g
wrdata run_i.txt v(x1.lpx) i(v.x1.vlp)
.endc
.end
