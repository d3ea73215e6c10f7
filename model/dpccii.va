// ============================================================================
// dpccii.va  small-signal model of one programmable current conveyor
// ============================================================================
// The X follower is modelled as the loop it is. An error integrator and a
// gate pole drive the X-stage current, so the X port is inductive and every
// Z output copies the whole X-stage current. All voltages count from ref.
//
//   error integrator  dV(g)/dt / wp1 + V(g) = beta0 V(y) - V(x)
//   gate pole         dV(h)/dt / w2  + V(h) = V(g)
//   X stage           I_xs = G0 V(h), pushed into X
//   X port            I(x) = -I_xs + gox V(x) + cx dV(x)/dt
//   Y port            I(y) = cy dV(y)/dt
//   copy lag          dV(h_k)/dt / wz_k + V(h_k) = V(h)
//   Z output k        I(z_k) = -a_k(N) G0 V(h_k) + gz_k V(z_k) + cz_k dV(z_k)/dt
//   code weight       a_k(N) = sum over b of alpha_kb 2^b bit_b / 15
//
// I(pin) counts into the model. With Y at ref the X-port admittance is
// Yx = gox + j w cx + G0 / ((1 + j w/wp1) (1 + j w/w2)).
// G0, wp1, w2, gox, cx and wz_k follow the tail code T = (N + Nt)/2, Nt from the
// tail pins, through a table of five tail codes, log-log between them.
// Small signal only: no tail limit, no class-AB law, no Z compliance, no
// noise. Every parameter defaults outside its range, so a missing value
// stops the run.

`include "disciplines.vams"
`include "constants.vams"

`define IPAR(name, lo, hi) (*type="instance"*) parameter real name = -1e30 from [lo:hi];

module dpccii(y, x, z1, z2, z3, z4, b3, b2, b1, b0, t3, t2, t1, t0, ref, vdd, vss);
    inout y, x, z1, z2, z3, z4, b3, b2, b1, b0, t3, t2, t1, t0, ref, vdd, vss;
    electrical y, x, z1, z2, z3, z4, b3, b2, b1, b0, t3, t2, t1, t0, ref, vdd, vss;
    electrical g, h, h1, h2, h3, h4;

    // ------------------------------------------------------------------------
    // follower
    // ------------------------------------------------------------------------
    `IPAR(beta0,   0.5,   1.5)     // Y to X gain inside the loop
    `IPAR(cy,      0.0,  1e-9)     // F, Y-port capacitance

    // tail table: codes and values at each
    `IPAR(tn1,     1.0,  15.0)
    `IPAR(tn2,     1.0,  15.0)
    `IPAR(tn3,     1.0,  15.0)
    `IPAR(tn4,     1.0,  15.0)
    `IPAR(tn5,     1.0,  15.0)
    `IPAR(g0_1,    1e-9,  1.0)     // S, loop conductance at DC
    `IPAR(g0_2,    1e-9,  1.0)
    `IPAR(g0_3,    1e-9,  1.0)
    `IPAR(g0_4,    1e-9,  1.0)
    `IPAR(g0_5,    1e-9,  1.0)
    `IPAR(wp1_1,   1.0,  1e12)     // rad/s, error integrator pole
    `IPAR(wp1_2,   1.0,  1e12)
    `IPAR(wp1_3,   1.0,  1e12)
    `IPAR(wp1_4,   1.0,  1e12)
    `IPAR(wp1_5,   1.0,  1e12)
    `IPAR(w2_1,    1.0,  1e13)     // rad/s, gate pole
    `IPAR(w2_2,    1.0,  1e13)
    `IPAR(w2_3,    1.0,  1e13)
    `IPAR(w2_4,    1.0,  1e13)
    `IPAR(w2_5,    1.0,  1e13)
    `IPAR(gox_1,   1e-15, 1e-3)    // S, X-stage output conductance
    `IPAR(gox_2,   1e-15, 1e-3)
    `IPAR(gox_3,   1e-15, 1e-3)
    `IPAR(gox_4,   1e-15, 1e-3)
    `IPAR(gox_5,   1e-15, 1e-3)
    `IPAR(cx_1,    1e-18, 1e-9)    // F, X-node capacitance
    `IPAR(cx_2,    1e-18, 1e-9)
    `IPAR(cx_3,    1e-18, 1e-9)
    `IPAR(cx_4,    1e-18, 1e-9)
    `IPAR(cx_5,    1e-18, 1e-9)
    `IPAR(wz1_1,   1.0,  1e13)     // rad/s, lag of copy 1
    `IPAR(wz1_2,   1.0,  1e13)
    `IPAR(wz1_3,   1.0,  1e13)
    `IPAR(wz1_4,   1.0,  1e13)
    `IPAR(wz1_5,   1.0,  1e13)
    `IPAR(wz2_1,   1.0,  1e13)     // rad/s, lag of copy 2
    `IPAR(wz2_2,   1.0,  1e13)
    `IPAR(wz2_3,   1.0,  1e13)
    `IPAR(wz2_4,   1.0,  1e13)
    `IPAR(wz2_5,   1.0,  1e13)
    `IPAR(wz3_1,   1.0,  1e13)     // rad/s, lag of copy 3
    `IPAR(wz3_2,   1.0,  1e13)
    `IPAR(wz3_3,   1.0,  1e13)
    `IPAR(wz3_4,   1.0,  1e13)
    `IPAR(wz3_5,   1.0,  1e13)
    `IPAR(wz4_1,   1.0,  1e13)     // rad/s, lag of copy 4
    `IPAR(wz4_2,   1.0,  1e13)
    `IPAR(wz4_3,   1.0,  1e13)
    `IPAR(wz4_4,   1.0,  1e13)
    `IPAR(wz4_5,   1.0,  1e13)

    // ------------------------------------------------------------------------
    // Z outputs: weight of each bit, port admittance at N = 1 and 15
    // ------------------------------------------------------------------------
    // A negative weight is an inverted output.
    `IPAR(a1_0,   -2.0,   2.0)
    `IPAR(a1_1,   -2.0,   2.0)
    `IPAR(a1_2,   -2.0,   2.0)
    `IPAR(a1_3,   -2.0,   2.0)
    `IPAR(a2_0,   -2.0,   2.0)
    `IPAR(a2_1,   -2.0,   2.0)
    `IPAR(a2_2,   -2.0,   2.0)
    `IPAR(a2_3,   -2.0,   2.0)
    `IPAR(a3_0,   -2.0,   2.0)
    `IPAR(a3_1,   -2.0,   2.0)
    `IPAR(a3_2,   -2.0,   2.0)
    `IPAR(a3_3,   -2.0,   2.0)
    `IPAR(a4_0,   -2.0,   2.0)
    `IPAR(a4_1,   -2.0,   2.0)
    `IPAR(a4_2,   -2.0,   2.0)
    `IPAR(a4_3,   -2.0,   2.0)
    `IPAR(gz1_lo,  0.0,  1e-3)     // S, at N = 1
    `IPAR(gz1_hi,  0.0,  1e-3)     // S, at N = 15
    `IPAR(gz2_lo,  0.0,  1e-3)
    `IPAR(gz2_hi,  0.0,  1e-3)
    `IPAR(gz3_lo,  0.0,  1e-3)
    `IPAR(gz3_hi,  0.0,  1e-3)
    `IPAR(gz4_lo,  0.0,  1e-3)
    `IPAR(gz4_hi,  0.0,  1e-3)
    `IPAR(cz1_lo,  0.0,  1e-9)     // F
    `IPAR(cz1_hi,  0.0,  1e-9)
    `IPAR(cz2_lo,  0.0,  1e-9)
    `IPAR(cz2_hi,  0.0,  1e-9)
    `IPAR(cz3_lo,  0.0,  1e-9)
    `IPAR(cz3_hi,  0.0,  1e-9)
    `IPAR(cz4_lo,  0.0,  1e-9)
    `IPAR(cz4_hi,  0.0,  1e-9)

    parameter real vstep = 0.02;   // V, width of the code threshold

    real vmid, s0, s1, s2, s3, r0, r1, r2, r3;
    real ncode, ntail, tcode, lt, u;
    real l1, l2, l3, l4, l5, w_1, w_2, w_3, w_4, w_5;
    real g0, wp1, w2, gox, cx, wz1, wz2, wz3, wz4;
    real a1, a2, a3, a4, fz, ixs;

    analog begin
        // --------------------------------------------------------------------
        // code decoding
        // --------------------------------------------------------------------
        vmid = (V(vdd) + V(vss)) / 2;
        s0 = 0.5 * (1 + tanh((V(b0) - vmid) / vstep));
        s1 = 0.5 * (1 + tanh((V(b1) - vmid) / vstep));
        s2 = 0.5 * (1 + tanh((V(b2) - vmid) / vstep));
        s3 = 0.5 * (1 + tanh((V(b3) - vmid) / vstep));
        r0 = 0.5 * (1 + tanh((V(t0) - vmid) / vstep));
        r1 = 0.5 * (1 + tanh((V(t1) - vmid) / vstep));
        r2 = 0.5 * (1 + tanh((V(t2) - vmid) / vstep));
        r3 = 0.5 * (1 + tanh((V(t3) - vmid) / vstep));
        ncode = s0 + 2 * s1 + 4 * s2 + 8 * s3;
        ntail = r0 + 2 * r1 + 4 * r2 + 8 * r3;

        // tail code, held smoothly within 1 to 15
        tcode = (ncode + ntail) / 2;
        tcode = 1 + 0.5 * ((tcode - 1) + sqrt((tcode - 1) * (tcode - 1) + 1e-6));
        tcode = 15 - 0.5 * ((15 - tcode) + sqrt((15 - tcode) * (15 - tcode) + 1e-6));

        // --------------------------------------------------------------------
        // tail table, hat weights in log T
        // --------------------------------------------------------------------
        lt = ln(tcode);
        l1 = ln(tn1); l2 = ln(tn2); l3 = ln(tn3); l4 = ln(tn4); l5 = ln(tn5);
        w_1 = 0; w_2 = 0; w_3 = 0; w_4 = 0; w_5 = 0;
        if (lt <= l2) begin
            u = (lt - l1) / (l2 - l1);  w_1 = 1 - u;  w_2 = u;
        end else if (lt <= l3) begin
            u = (lt - l2) / (l3 - l2);  w_2 = 1 - u;  w_3 = u;
        end else if (lt <= l4) begin
            u = (lt - l3) / (l4 - l3);  w_3 = 1 - u;  w_4 = u;
        end else begin
            u = (lt - l4) / (l5 - l4);  w_4 = 1 - u;  w_5 = u;
        end
        g0  = exp(w_1 * ln(g0_1)  + w_2 * ln(g0_2)  + w_3 * ln(g0_3)
                + w_4 * ln(g0_4)  + w_5 * ln(g0_5));
        wp1 = exp(w_1 * ln(wp1_1) + w_2 * ln(wp1_2) + w_3 * ln(wp1_3)
                + w_4 * ln(wp1_4) + w_5 * ln(wp1_5));
        w2  = exp(w_1 * ln(w2_1)  + w_2 * ln(w2_2)  + w_3 * ln(w2_3)
                + w_4 * ln(w2_4)  + w_5 * ln(w2_5));
        gox = exp(w_1 * ln(gox_1) + w_2 * ln(gox_2) + w_3 * ln(gox_3)
                + w_4 * ln(gox_4) + w_5 * ln(gox_5));
        cx  = exp(w_1 * ln(cx_1)  + w_2 * ln(cx_2)  + w_3 * ln(cx_3)
                + w_4 * ln(cx_4)  + w_5 * ln(cx_5));
        wz1 = exp(w_1 * ln(wz1_1) + w_2 * ln(wz1_2) + w_3 * ln(wz1_3)
                + w_4 * ln(wz1_4) + w_5 * ln(wz1_5));
        wz2 = exp(w_1 * ln(wz2_1) + w_2 * ln(wz2_2) + w_3 * ln(wz2_3)
                + w_4 * ln(wz2_4) + w_5 * ln(wz2_5));
        wz3 = exp(w_1 * ln(wz3_1) + w_2 * ln(wz3_2) + w_3 * ln(wz3_3)
                + w_4 * ln(wz3_4) + w_5 * ln(wz3_5));
        wz4 = exp(w_1 * ln(wz4_1) + w_2 * ln(wz4_2) + w_3 * ln(wz4_3)
                + w_4 * ln(wz4_4) + w_5 * ln(wz4_5));

        // --------------------------------------------------------------------
        // follower loop
        // --------------------------------------------------------------------
        I(g) <+ V(g) - (beta0 * V(y, ref) - V(x, ref)) + ddt(V(g)) / wp1;
        I(h) <+ V(h) - V(g) + ddt(V(h)) / w2;
        ixs = g0 * V(h);
        I(x, ref) <+ -ixs + gox * V(x, ref) + cx * ddt(V(x, ref));
        I(y, ref) <+ cy * ddt(V(y, ref));

        // copy lags, the Z mirrors' poles
        I(h1) <+ V(h1) - V(h) + ddt(V(h1)) / wz1;
        I(h2) <+ V(h2) - V(h) + ddt(V(h2)) / wz2;
        I(h3) <+ V(h3) - V(h) + ddt(V(h3)) / wz3;
        I(h4) <+ V(h4) - V(h) + ddt(V(h4)) / wz4;

        // --------------------------------------------------------------------
        // Z outputs
        // --------------------------------------------------------------------
        a1 = (a1_0 * s0 + 2 * a1_1 * s1 + 4 * a1_2 * s2 + 8 * a1_3 * s3) / 15;
        a2 = (a2_0 * s0 + 2 * a2_1 * s1 + 4 * a2_2 * s2 + 8 * a2_3 * s3) / 15;
        a3 = (a3_0 * s0 + 2 * a3_1 * s1 + 4 * a3_2 * s2 + 8 * a3_3 * s3) / 15;
        a4 = (a4_0 * s0 + 2 * a4_1 * s1 + 4 * a4_2 * s2 + 8 * a4_3 * s3) / 15;
        fz = (ncode - 1) / 14;
        I(z1, ref) <+ -a1 * g0 * V(h1) + (gz1_lo + (gz1_hi - gz1_lo) * fz) * V(z1, ref)
                    + (cz1_lo + (cz1_hi - cz1_lo) * fz) * ddt(V(z1, ref));
        I(z2, ref) <+ -a2 * g0 * V(h2) + (gz2_lo + (gz2_hi - gz2_lo) * fz) * V(z2, ref)
                    + (cz2_lo + (cz2_hi - cz2_lo) * fz) * ddt(V(z2, ref));
        I(z3, ref) <+ -a3 * g0 * V(h3) + (gz3_lo + (gz3_hi - gz3_lo) * fz) * V(z3, ref)
                    + (cz3_lo + (cz3_hi - cz3_lo) * fz) * ddt(V(z3, ref));
        I(z4, ref) <+ -a4 * g0 * V(h4) + (gz4_lo + (gz4_hi - gz4_lo) * fz) * V(z4, ref)
                    + (cz4_lo + (cz4_hi - cz4_lo) * fz) * ddt(V(z4, ref));
    end
endmodule
