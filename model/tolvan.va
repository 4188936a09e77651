// =============================================================================
// tolvan.va   Tolvan biquad, behavioural model for OpenVAF
// =============================================================================

`include "disciplines.vams"

// -----------------------------------------------------------------------------
// Blocks
// -----------------------------------------------------------------------------

// OTRA: the output Z follows R0 / (1 + s/w0) times the current into P less
// the current into N, and the current into P passes a mirror with its own
// pole wm first, which is how the OTRA turns common-mode input current into
// output. Each input is rin to VCM, and also carries the difference current
// times zn (N) or zp (P), because the gain node reaches N through the
// common-gate device's drain. Node M holds the mirrored current into P (A as
// V), node S the output voltage before the ideal output stage.
`define OTRA(p, n, m, s, z, r0, w0, wm, zn, zp) \
    V(p, VCM) <+ rin * I(p, VCM) + (zp) * (I(n, VCM) - V(m, VCM)); \
    V(n, VCM) <+ rin * I(n, VCM) + (zn) * (I(n, VCM) - V(m, VCM)); \
    I(m, VCM) <+ V(m, VCM) + ddt(V(m, VCM)) / (wm) - I(p, VCM); \
    I(s, VCM) <+ V(s, VCM) / (r0) + ddt(V(s, VCM)) / ((r0) * (w0)) \
                 - enabled * (V(m, VCM) - I(n, VCM)); \
    V(z, VCM) <+ V(s, VCM);

// MOS-C pair of a number of half units, in the port order of tolvan_pair
// (D P N). Device A runs from D into N with gcm + k (VA - VB), device B from
// D into P with gcm, the conductance of a device whose gate is on VB. The
// difference current bends as 1 + g2 v + g3 v^2 with the drain voltage v.
`define PAIR(d, p, n, units, dva) \
    I(d, n) <+ (units) * ((gcm + k * (dva)) * V(d, n) \
               + k * (dva) * (g2 * V(d, n) * V(d, n) + g3 * V(d, n) * V(d, n) * V(d, n))); \
    I(d, p) <+ (units) * gcm * V(d, p);

module tolvan(IN, OUT, VCM, EN, MODE_2, MODE_1, MODE_0, F0_4, F0_3, F0_2, F0_1, F0_0,
              Q_3, Q_2, Q_1, Q_0, VDD, VSS);

    inout IN, OUT, VCM, EN, MODE_2, MODE_1, MODE_0, F0_4, F0_3, F0_2, F0_1, F0_0;
    inout Q_3, Q_2, Q_1, Q_0, VDD, VSS;
    electrical IN, OUT, VCM, EN, MODE_2, MODE_1, MODE_0, F0_4, F0_3, F0_2, F0_1, F0_0;
    electrical Q_3, Q_2, Q_1, Q_0, VDD, VSS;
    electrical p1, n1, m1, s1, bpo, p2, n2, m2, s2, p3, n3, m3, s3, lpo, c2b;

    // -------------------------------------------------------------------------
    // Parameters, fitted from the block benches of one corner (defaults at
    // tt_1v80_27)
    // -------------------------------------------------------------------------

    parameter real r0_1      = 1.27e7   from (0:inf);    // OTRA1 transresistance (Ohm)
    parameter real w0_1      = 5.5e4    from (0:inf);    // OTRA1 pole (rad/s)
    parameter real wm_1      = 5.4e8    from (0:inf);    // OTRA1 mirror pole (rad/s)
    parameter real zn_1      = 90       from (-inf:inf); // OTRA1 gain node to N (Ohm)
    parameter real zp_1      = 6.2      from (-inf:inf); // OTRA1 gain node to P (Ohm)
    parameter real r0_2      = 2.2e7    from (0:inf);
    parameter real w0_2      = 6.1e4    from (0:inf);
    parameter real wm_2      = 5.4e8    from (0:inf);
    parameter real zn_2      = 97       from (-inf:inf);
    parameter real zp_2      = 5.3      from (-inf:inf);
    parameter real r0_3      = 1.26e7   from (0:inf);
    parameter real w0_3      = 5.5e4    from (0:inf);
    parameter real wm_3      = 5.4e8    from (0:inf);
    parameter real zn_3      = 90       from (-inf:inf);
    parameter real zp_3      = 6.2      from (-inf:inf);
    parameter real rin       = 8.2      from (0:inf);    // OTRA input resistance (Ohm)
    parameter real k         = 1.94e-4  from (0:inf);    // half-unit pair conductance per volt of VA - VB (S/V)
    parameter real gcm       = 4.7e-5   from [0:inf);    // half-unit device conductance with its gate on VB (S)
    parameter real u10       = 0.26     from [0:inf);    // notch correction R10 (half units)
    parameter real u11       = 0.22     from [0:inf);    // all-pass correction R11 (half units)
    parameter real dv16      = 0.1024   from (0:inf);    // VAF - VB at f0 code 16 (V)
    parameter real c1        = 4.35e-12 from (0:inf);
    parameter real c2        = 4.34e-12 from (0:inf);
    parameter real cp        = 2.16e-13 from [0:inf);
    parameter real rlead     = 4.88e3   from (0:inf);    // in series with C2 (Ohm)
    parameter real vcm_ratio = 0.309    from (0:1);      // VCM over VDD
    parameter real g2        = 0        from (-inf:inf); // pair second-order term (1/V), zero for AC
    parameter real g3        = 0        from (-inf:inf); // pair third-order term (1/V^2), zero for AC

    // -------------------------------------------------------------------------
    // DAC tap tables
    // -------------------------------------------------------------------------

    `include "tolvan_taps.va"

    real threshold, enabled;
    integer mode, f0code, qcode;
    integer on4a, on4b, on5, on6, on10;
    real dvf, dvq, dvs;

    analog begin

        // ---------------------------------------------------------------------
        // Pins read as logic levels
        // ---------------------------------------------------------------------

        threshold = 0.5 * V(VDD, VSS);
        enabled   = V(EN, VSS) > threshold;
        mode      = 4 * (V(MODE_2, VSS) > threshold) + 2 * (V(MODE_1, VSS) > threshold)
                    + (V(MODE_0, VSS) > threshold);
        f0code    = 16 * (V(F0_4, VSS) > threshold) + 8 * (V(F0_3, VSS) > threshold)
                    + 4 * (V(F0_2, VSS) > threshold) + 2 * (V(F0_1, VSS) > threshold)
                    + (V(F0_0, VSS) > threshold);
        qcode     = 8 * (V(Q_3, VSS) > threshold) + 4 * (V(Q_2, VSS) > threshold)
                    + 2 * (V(Q_1, VSS) > threshold) + (V(Q_0, VSS) > threshold);

        // ---------------------------------------------------------------------
        // Mode decode of tolvan_ctrl
        // ---------------------------------------------------------------------

        on4a = (mode >= 1) && (mode <= 4);
        on4b = (mode == 4);
        on5  = (mode == 0) || (mode == 3) || (mode >= 4);
        on6  = (mode == 1) || (mode == 3) || (mode == 4);
        on10 = (mode == 3) || (mode == 4);

        // ---------------------------------------------------------------------
        // Gate lines above VB
        // ---------------------------------------------------------------------

        // From Q code 8 the switched halves of R1, R4A and R4B sit on VB
        dvf = dv16 * f0_tap(f0code);
        dvq = q_tap(qcode) * dvf;
        dvs = (qcode < 8) ? dvq : 0.0;

        // ---------------------------------------------------------------------
        // Signal ground
        // ---------------------------------------------------------------------

        V(VCM, VSS) <+ vcm_ratio * V(VDD, VSS);

        // ---------------------------------------------------------------------
        // OTRAs
        // ---------------------------------------------------------------------

        `OTRA(p1, n1, m1, s1, bpo, r0_1, w0_1, wm_1, zn_1, zp_1)
        `OTRA(p2, n2, m2, s2, OUT, r0_2, w0_2, wm_2, zn_2, zp_2)
        `OTRA(p3, n3, m3, s3, lpo, r0_3, w0_3, wm_3, zn_3, zp_3)

        // ---------------------------------------------------------------------
        // Pairs
        // ---------------------------------------------------------------------

        `PAIR(bpo, p1, n1, 2, dvq)
        `PAIR(bpo, p1, n1, 2, dvs)
        `PAIR(OUT, p3, n3, 1, dvf)
        `PAIR(lpo, p1, n1, 4, dvf)
        `PAIR(lpo, p3, n3, 2, 0.0)
        `PAIR(IN,  n1, p1, 2 * on4a, dvq)
        `PAIR(IN,  n1, p1, 2 * on4a, dvs)
        `PAIR(IN,  n1, p1, 2 * on4b, dvq)
        `PAIR(IN,  n1, p1, 2 * on4b, dvs)
        `PAIR(IN,  n3, p3, on5, dvf)
        `PAIR(IN,  n2, p2, 2 * on6, dvf)
        `PAIR(IN,  n1, p1, u10 * on10, dvf)
        `PAIR(IN,  n1, p1, u11 * on4b, dvf)
        `PAIR(bpo, p2, n2, 2, dvf)
        `PAIR(OUT, p2, n2, 2, dvf)

        // ---------------------------------------------------------------------
        // Capacitors
        // ---------------------------------------------------------------------

        I(n1, bpo) <+ c1 * ddt(V(n1, bpo));
        I(n3, c2b) <+ c2 * ddt(V(n3, c2b));
        I(c2b, lpo) <+ V(c2b, lpo) / rlead;
        I(p2, OUT) <+ cp * ddt(V(p2, OUT));
    end

endmodule
