* ==============================================================================
* pins.inc   Control pins from mode, f0code and qcode
* ==============================================================================

.include codes.inc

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
