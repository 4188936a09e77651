* ==============================================================================
* pins.inc   Control pins from mode, f0code and qcode
* ==============================================================================

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------

.param mode2={floor(mode/4)}   mode1={floor(mode/2)-2*floor(mode/4)}     mode0={mode-2*floor(mode/2)}
.param f0b4={floor(f0code/16)} f0b3={floor(f0code/8)-2*floor(f0code/16)} f0b2={floor(f0code/4)-2*floor(f0code/8)}
.param f0b1={floor(f0code/2)-2*floor(f0code/4)} f0b0={f0code-2*floor(f0code/2)}
.param qb3={floor(qcode/8)}    qb2={floor(qcode/4)-2*floor(qcode/8)}     qb1={floor(qcode/2)-2*floor(qcode/4)}
.param qb0={qcode-2*floor(qcode/2)}

* ------------------------------------------------------------------------------
* Pin drivers, 1 kOhm each
* ------------------------------------------------------------------------------

Ven     en_s    0  {vdd}
Vmode2  mode2_s 0  {vdd*mode2}
Vmode1  mode1_s 0  {vdd*mode1}
Vmode0  mode0_s 0  {vdd*mode0}
Vf04    f04_s   0  {vdd*f0b4}
Vf03    f03_s   0  {vdd*f0b3}
Vf02    f02_s   0  {vdd*f0b2}
Vf01    f01_s   0  {vdd*f0b1}
Vf00    f00_s   0  {vdd*f0b0}
Vq3     q3_s    0  {vdd*qb3}
Vq2     q2_s    0  {vdd*qb2}
Vq1     q1_s    0  {vdd*qb1}
Vq0     q0_s    0  {vdd*qb0}

Ren     en_s    en      1k
Rmode2  mode2_s mode_2  1k
Rmode1  mode1_s mode_1  1k
Rmode0  mode0_s mode_0  1k
Rf04    f04_s   f0_4    1k
Rf03    f03_s   f0_3    1k
Rf02    f02_s   f0_2    1k
Rf01    f01_s   f0_1    1k
Rf00    f00_s   f0_0    1k
Rq3     q3_s    q_3     1k
Rq2     q2_s    q_2     1k
Rq1     q1_s    q_1     1k
Rq0     q0_s    q_0     1k
