* ==============================================================================
* codes.inc   Code bits from mode, f0code and qcode
* ==============================================================================

* ------------------------------------------------------------------------------
* Code bits
* ------------------------------------------------------------------------------

.param mode2={floor(mode/4)}   mode1={floor(mode/2)-2*floor(mode/4)}     mode0={mode-2*floor(mode/2)}
.param f0b4={floor(f0code/16)} f0b3={floor(f0code/8)-2*floor(f0code/16)} f0b2={floor(f0code/4)-2*floor(f0code/8)}
.param f0b1={floor(f0code/2)-2*floor(f0code/4)} f0b0={f0code-2*floor(f0code/2)}
.param qb3={floor(qcode/8)}    qb2={floor(qcode/4)-2*floor(qcode/8)}     qb1={floor(qcode/2)-2*floor(qcode/4)}
.param qb0={qcode-2*floor(qcode/2)}
