// rietra_section: one attenuator section as an equivalent tee in each of its two states, at each trim code

`include "constants.vams"
`include "disciplines.vams"

// complex product and quotient, (ar + j ai) (br + j bi) and (ar + j ai) / (br + j bi)
`define CMUL(ar, ai, br, bi, cr, ci) begin cr = (ar)*(br) - (ai)*(bi); ci = (ar)*(bi) + (ai)*(br); end
`define CDIV(ar, ai, br, bi, cr, ci) begin cr = ((ar)*(br) + (ai)*(bi)) / ((br)*(br) + (bi)*(bi)); ci = ((ai)*(br) - (ar)*(bi)) / ((br)*(br) + (bi)*(bi)); end

// Equivalent tee of a reciprocal two-port from its S-parameters at z0:
// Za = Z11 - Z12 and Zb = Z22 - Z12 in the arms, Zc = Z12 in the shunt branch.
`define TEE(loss_db, phase_deg, s11_db, s11_deg, s22_db, s22_deg, ra, xa, rb, xb, rc, xc) begin \
    s21r = pow(10, -(loss_db)/20) * cos((phase_deg)*`M_PI/180); \
    s21i = pow(10, -(loss_db)/20) * sin((phase_deg)*`M_PI/180); \
    s11r = pow(10, (s11_db)/20) * cos((s11_deg)*`M_PI/180); \
    s11i = pow(10, (s11_db)/20) * sin((s11_deg)*`M_PI/180); \
    s22r = pow(10, (s22_db)/20) * cos((s22_deg)*`M_PI/180); \
    s22i = pow(10, (s22_db)/20) * sin((s22_deg)*`M_PI/180); \
    `CMUL(s21r, s21i, s21r, s21i, sqr, sqi) \
    `CMUL(1 - s11r, -s11i, 1 - s22r, -s22i, pr, pi) \
    dr = pr - sqr; di = pi - sqi; \
    `CMUL(1 + s11r, s11i, 1 - s22r, -s22i, pr, pi) \
    `CDIV(z0*(pr + sqr), z0*(pi + sqi), dr, di, z11r, z11i) \
    `CMUL(1 - s11r, -s11i, 1 + s22r, s22i, pr, pi) \
    `CDIV(z0*(pr + sqr), z0*(pi + sqi), dr, di, z22r, z22i) \
    `CDIV(2*z0*s21r, 2*z0*s21i, dr, di, z12r, z12i) \
    ra = z11r - z12r; xa = z11i - z12i; \
    rb = z22r - z12r; xb = z22i - z12i; \
    rc = z12r; xc = z12i; \
end

// Compression: a conductance across the shunt branch whose current is g V |V|^e, which moves S21 by cmp_db at
// an available power of cmp_dbm. Its describing function adds g b(e) |Vm|^e to the middle node, where Vm is the
// linear node voltage and b(e) the fundamental of |cos|^e cos (3/4 for the cubic, e = 2). The term is limited
// above vlim, three times Vm, because a state that expands (g < 0) would otherwise turn into a negative
// resistance under a strong blocker; g is raised by the limit's share at Vm.
`define COMPRESSION(ra, xa, rb, xb, rc, xc, cmp_db, cmp_dbm, e, g, vlim) begin \
    `CDIV(1, 0, z0 + ra, xa, yr, yi) \
    `CDIV(1, 0, z0 + rb, xb, tr, ti) \
    yr = yr + tr; yi = yi + ti; \
    `CDIV(1, 0, rc, xc, tr, ti) \
    yr = yr + tr; yi = yi + ti; \
    `CDIV(1, 0, yr, yi, wr, wi) \
    vsrc = 2*sqrt(2*z0*1e-3*pow(10, (cmp_dbm)/10)); \
    vmid = vsrc / sqrt((z0 + ra)*(z0 + ra) + xa*xa) / sqrt(yr*yr + yi*yi); \
    q = pow(10, -(cmp_db)/10); \
    dy = (q - 1) / (wr + sqrt(wr*wr + (wr*wr + wi*wi)*(q - 1))); \
    vlim = 3*vmid; \
    fund = 0; \
    for (step = 0; step < 64; step = step + 1) \
        fund = fund + pow(cos((step + 0.5)*`M_PI/128), (e) + 2)/32; \
    g = dy / (fund*pow(vmid, e)) * (1 + pow(3, -(e))); \
end

// Trim weights wt0 to wt7 applied to one parameter's values at codes 0 to 7
`define BLEND(p0, p1, p2, p3, p4, p5, p6, p7) (wt0*(p0) + wt1*(p1) + wt2*(p2) + wt3*(p3) + wt4*(p4) + wt5*(p5) + wt6*(p6) + wt7*(p7))

// Series arm of impedance r + j x at w0: a resistor rs with an inductance l in series where the arm is
// inductive, or with a capacitance cp across it where it is capacitive. Either keeps the arm's resistance flat
// and its reactance growing with frequency, as a section's arms do, and conducts at DC, so the middle node has
// a defined bias.
`define ARM(r, x, rs, cp, l) begin \
    if ((x) >= 0) begin \
        rs = r; l = (x)/w0; cp = 0; \
    end else begin \
        gt = (r)/((r)*(r) + (x)*(x)); \
        bt = -(x)/((r)*(r) + (x)*(x)); \
        rs = 1/gt; l = 0; cp = bt/w0; \
    end \
end

// Shunt branch of impedance r + j x at w0, capacitive: a conductance gs with a capacitance cs across it, whose
// frequency response follows the sections' (a resistor with the phase capacitor or wiring across it).
`define SHUNT(r, x, gs, cs) begin \
    gs = (r)/((r)*(r) + (x)*(x)); \
    cs = -(x)/((r)*(r) + (x)*(x))/w0; \
end

module rietra_section(in, out, ctl, t0, t1, t2, vss);
    inout in, out, ctl, t0, t1, t2, vss;
    electrical in, out, ctl, t0, t1, t2, vss;
    electrical a, b, m;

    parameter real z0 = 50 from (0:inf);
    parameter real f0 = 2.45e9 from (0:inf);
    // control and trim pins: low is the reference state and a leg out, high the attenuation state and a leg in
    parameter real vth = 0.6;
    parameter real vswing = 0.05 from (0:inf);

    // Each state at each trim code t0 to t7 (t0 to t2 give the code's bits): loss and phase of S21 and both
    // matches at f0. A code left out takes code 0's values, so a section without a trim gives code 0 only.
    // Compression is one change of S21 per state (negative where the state compresses) at an available
    // power of cmp_dbm into the section alone between z0 ports, for every trim code, with a law in which the
    // change grows as the power to cmp_exp/2 (1 for the cubic, cmp_exp = 2).

    // reference state
    parameter real loss0_db_t0 = 0.3;
    parameter real loss0_db_t1 = loss0_db_t0, loss0_db_t2 = loss0_db_t0, loss0_db_t3 = loss0_db_t0, loss0_db_t4 = loss0_db_t0, loss0_db_t5 = loss0_db_t0, loss0_db_t6 = loss0_db_t0, loss0_db_t7 = loss0_db_t0;
    parameter real phase0_deg_t0 = 0;
    parameter real phase0_deg_t1 = phase0_deg_t0, phase0_deg_t2 = phase0_deg_t0, phase0_deg_t3 = phase0_deg_t0, phase0_deg_t4 = phase0_deg_t0, phase0_deg_t5 = phase0_deg_t0, phase0_deg_t6 = phase0_deg_t0, phase0_deg_t7 = phase0_deg_t0;
    parameter real s110_db_t0 = -40;
    parameter real s110_db_t1 = s110_db_t0, s110_db_t2 = s110_db_t0, s110_db_t3 = s110_db_t0, s110_db_t4 = s110_db_t0, s110_db_t5 = s110_db_t0, s110_db_t6 = s110_db_t0, s110_db_t7 = s110_db_t0;
    parameter real s110_deg_t0 = 0;
    parameter real s110_deg_t1 = s110_deg_t0, s110_deg_t2 = s110_deg_t0, s110_deg_t3 = s110_deg_t0, s110_deg_t4 = s110_deg_t0, s110_deg_t5 = s110_deg_t0, s110_deg_t6 = s110_deg_t0, s110_deg_t7 = s110_deg_t0;
    parameter real s220_db_t0 = -40;
    parameter real s220_db_t1 = s220_db_t0, s220_db_t2 = s220_db_t0, s220_db_t3 = s220_db_t0, s220_db_t4 = s220_db_t0, s220_db_t5 = s220_db_t0, s220_db_t6 = s220_db_t0, s220_db_t7 = s220_db_t0;
    parameter real s220_deg_t0 = 0;
    parameter real s220_deg_t1 = s220_deg_t0, s220_deg_t2 = s220_deg_t0, s220_deg_t3 = s220_deg_t0, s220_deg_t4 = s220_deg_t0, s220_deg_t5 = s220_deg_t0, s220_deg_t6 = s220_deg_t0, s220_deg_t7 = s220_deg_t0;
    parameter real cmp0_db = 0;
    parameter real cmp0_dbm = 10;
    parameter real cmp0_exp = 2 from [1:8];

    // attenuation state
    parameter real loss1_db_t0 = 1.3;
    parameter real loss1_db_t1 = loss1_db_t0, loss1_db_t2 = loss1_db_t0, loss1_db_t3 = loss1_db_t0, loss1_db_t4 = loss1_db_t0, loss1_db_t5 = loss1_db_t0, loss1_db_t6 = loss1_db_t0, loss1_db_t7 = loss1_db_t0;
    parameter real phase1_deg_t0 = 0;
    parameter real phase1_deg_t1 = phase1_deg_t0, phase1_deg_t2 = phase1_deg_t0, phase1_deg_t3 = phase1_deg_t0, phase1_deg_t4 = phase1_deg_t0, phase1_deg_t5 = phase1_deg_t0, phase1_deg_t6 = phase1_deg_t0, phase1_deg_t7 = phase1_deg_t0;
    parameter real s111_db_t0 = -40;
    parameter real s111_db_t1 = s111_db_t0, s111_db_t2 = s111_db_t0, s111_db_t3 = s111_db_t0, s111_db_t4 = s111_db_t0, s111_db_t5 = s111_db_t0, s111_db_t6 = s111_db_t0, s111_db_t7 = s111_db_t0;
    parameter real s111_deg_t0 = 0;
    parameter real s111_deg_t1 = s111_deg_t0, s111_deg_t2 = s111_deg_t0, s111_deg_t3 = s111_deg_t0, s111_deg_t4 = s111_deg_t0, s111_deg_t5 = s111_deg_t0, s111_deg_t6 = s111_deg_t0, s111_deg_t7 = s111_deg_t0;
    parameter real s221_db_t0 = -40;
    parameter real s221_db_t1 = s221_db_t0, s221_db_t2 = s221_db_t0, s221_db_t3 = s221_db_t0, s221_db_t4 = s221_db_t0, s221_db_t5 = s221_db_t0, s221_db_t6 = s221_db_t0, s221_db_t7 = s221_db_t0;
    parameter real s221_deg_t0 = 0;
    parameter real s221_deg_t1 = s221_deg_t0, s221_deg_t2 = s221_deg_t0, s221_deg_t3 = s221_deg_t0, s221_deg_t4 = s221_deg_t0, s221_deg_t5 = s221_deg_t0, s221_deg_t6 = s221_deg_t0, s221_deg_t7 = s221_deg_t0;
    parameter real cmp1_db = 0;
    parameter real cmp1_dbm = 10;
    parameter real cmp1_exp = 2 from [1:8];

    real s21r, s21i, s11r, s11i, s22r, s22i, sqr, sqi, pr, pi, dr, di;
    real z11r, z11i, z22r, z22i, z12r, z12i;
    real yr, yi, tr, ti, wr, wi, vsrc, vmid, q, dy, fund;
    integer step;
    real ra0, xa0, rb0, xb0, rc0, xc0, g0, vlim0;
    real ra1, xa1, rb1, xb1, rc1, xc1, g1, vlim1, vm;
    real gt, bt, rsa0, cpa0, la0, rsb0, cpb0, lb0, rsa1, cpa1, la1, rsb1, cpb1, lb1;
    real w0, k, rsa, rsb, cpa, cpb, la, lb, gs0, cs0, gs1, cs1, gs, cs;
    real b0, b1, b2, wt0, wt1, wt2, wt3, wt4, wt5, wt6, wt7;
    real loss0_db, phase0_deg, s110_db, s110_deg, s220_db, s220_deg;
    real loss1_db, phase1_deg, s111_db, s111_deg, s221_db, s221_deg;

    analog begin
        w0 = 2*`M_PI*f0;

        // trim code from the pins, each code's weight smooth so that a change of code stays continuous
        b0 = 0.5*(1 + tanh((V(t0, vss) - vth)/vswing));
        b1 = 0.5*(1 + tanh((V(t1, vss) - vth)/vswing));
        b2 = 0.5*(1 + tanh((V(t2, vss) - vth)/vswing));
        wt0 = (1 - b0)*(1 - b1)*(1 - b2); wt1 = b0*(1 - b1)*(1 - b2);
        wt2 = (1 - b0)*b1*(1 - b2); wt3 = b0*b1*(1 - b2);
        wt4 = (1 - b0)*(1 - b1)*b2; wt5 = b0*(1 - b1)*b2;
        wt6 = (1 - b0)*b1*b2; wt7 = b0*b1*b2;
        // Blending the phases in degrees holds at every code; between two codes whose phases of S11 lie
        // either side of 180 degrees it passes through a wrong phase for the length of the edge only.
        loss0_db = `BLEND(loss0_db_t0, loss0_db_t1, loss0_db_t2, loss0_db_t3, loss0_db_t4, loss0_db_t5, loss0_db_t6, loss0_db_t7);
        phase0_deg = `BLEND(phase0_deg_t0, phase0_deg_t1, phase0_deg_t2, phase0_deg_t3, phase0_deg_t4, phase0_deg_t5, phase0_deg_t6, phase0_deg_t7);
        s110_db = `BLEND(s110_db_t0, s110_db_t1, s110_db_t2, s110_db_t3, s110_db_t4, s110_db_t5, s110_db_t6, s110_db_t7);
        s110_deg = `BLEND(s110_deg_t0, s110_deg_t1, s110_deg_t2, s110_deg_t3, s110_deg_t4, s110_deg_t5, s110_deg_t6, s110_deg_t7);
        s220_db = `BLEND(s220_db_t0, s220_db_t1, s220_db_t2, s220_db_t3, s220_db_t4, s220_db_t5, s220_db_t6, s220_db_t7);
        s220_deg = `BLEND(s220_deg_t0, s220_deg_t1, s220_deg_t2, s220_deg_t3, s220_deg_t4, s220_deg_t5, s220_deg_t6, s220_deg_t7);
        loss1_db = `BLEND(loss1_db_t0, loss1_db_t1, loss1_db_t2, loss1_db_t3, loss1_db_t4, loss1_db_t5, loss1_db_t6, loss1_db_t7);
        phase1_deg = `BLEND(phase1_deg_t0, phase1_deg_t1, phase1_deg_t2, phase1_deg_t3, phase1_deg_t4, phase1_deg_t5, phase1_deg_t6, phase1_deg_t7);
        s111_db = `BLEND(s111_db_t0, s111_db_t1, s111_db_t2, s111_db_t3, s111_db_t4, s111_db_t5, s111_db_t6, s111_db_t7);
        s111_deg = `BLEND(s111_deg_t0, s111_deg_t1, s111_deg_t2, s111_deg_t3, s111_deg_t4, s111_deg_t5, s111_deg_t6, s111_deg_t7);
        s221_db = `BLEND(s221_db_t0, s221_db_t1, s221_db_t2, s221_db_t3, s221_db_t4, s221_db_t5, s221_db_t6, s221_db_t7);
        s221_deg = `BLEND(s221_deg_t0, s221_deg_t1, s221_deg_t2, s221_deg_t3, s221_deg_t4, s221_deg_t5, s221_deg_t6, s221_deg_t7);


        // tees of both states
        `TEE(loss0_db, phase0_deg, s110_db, s110_deg, s220_db, s220_deg, ra0, xa0, rb0, xb0, rc0, xc0)
        `TEE(loss1_db, phase1_deg, s111_db, s111_deg, s221_db, s221_deg, ra1, xa1, rb1, xb1, rc1, xc1)
        `COMPRESSION(ra0, xa0, rb0, xb0, rc0, xc0, cmp0_db, cmp0_dbm, cmp0_exp, g0, vlim0)
        `COMPRESSION(ra1, xa1, rb1, xb1, rc1, xc1, cmp1_db, cmp1_dbm, cmp1_exp, g1, vlim1)

        `ARM(ra0, xa0, rsa0, cpa0, la0)
        `ARM(rb0, xb0, rsb0, cpb0, lb0)
        `ARM(ra1, xa1, rsa1, cpa1, la1)
        `ARM(rb1, xb1, rsb1, cpb1, lb1)
        `SHUNT(rc0, xc0, gs0, cs0)
        `SHUNT(rc1, xc1, gs1, cs1)

        // The equivalent elements hold only for arms with resistance and for a capacitive shunt branch, as in
        // every section of the core.
        if (ra0 <= 0 || rb0 <= 0 || ra1 <= 0 || rb1 <= 0)
            $fatal(1, "rietra_section: a series arm is outside the model (r %g %g %g %g, x %g %g %g %g)",
                   ra0, rb0, ra1, rb1, xa0, xb0, xa1, xb1);
        if (rc0 <= 0 || rc1 <= 0 || xc0 > 0 || xc1 > 0)
            $fatal(1, "rietra_section: the shunt branch is not a resistance with a capacitance (%g%+gj, %g%+gj)",
                   rc0, xc0, rc1, xc1);

        // state from the control pin, smooth so that a code change stays continuous
        k = 0.5*(1 + tanh((V(ctl, vss) - vth)/vswing));

        // elements between the states
        rsa = (1 - k)*rsa0 + k*rsa1;
        rsb = (1 - k)*rsb0 + k*rsb1;
        cpa = (1 - k)*cpa0 + k*cpa1;
        cpb = (1 - k)*cpb0 + k*cpb1;
        la = (1 - k)*la0 + k*la1;
        lb = (1 - k)*lb0 + k*lb1;
        gs = (1 - k)*gs0 + k*gs1;
        cs = (1 - k)*cs0 + k*cs1;

        // series arms
        I(in, a) <+ V(in, a)/rsa;
        V(a, m) <+ ddt(la*I(a, m));
        I(in, m) <+ ddt(cpa*V(in, m));
        I(out, b) <+ V(out, b)/rsb;
        V(b, m) <+ ddt(lb*I(b, m));
        I(out, m) <+ ddt(cpb*V(out, m));

        // shunt branch and its compression
        I(m, vss) <+ gs*V(m, vss);
        I(m, vss) <+ ddt(cs*V(m, vss));
        // each state's law, weighted as the other elements are
        vm = V(m, vss);
        I(m, vss) <+ (1 - k)*g0*vm*pow(abs(vm), cmp0_exp)/(1 + pow(abs(vm)/vlim0, cmp0_exp))
                     + k*g1*vm*pow(abs(vm), cmp1_exp)/(1 + pow(abs(vm)/vlim1, cmp1_exp));
    end
endmodule
