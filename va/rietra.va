// rietra_section: one attenuator section as an equivalent tee in each of its two states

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

// Cubic conductance across the shunt branch that moves S21 by cmp_db at an available power of cmp_dbm.
// Its describing function adds 3/4 g3 |Vm|^2 to the middle node, where Vm is the linear node voltage.
// The cubic is limited above vlim, three times Vm, because a state that expands (g3 < 0) would otherwise
// turn into a negative resistance under a strong blocker; g3 is raised by the limit's share at Vm.
`define CUBIC(ra, xa, rb, xb, rc, xc, cmp_db, cmp_dbm, g3, vlim) begin \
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
    g3 = dy / (0.75*vmid*vmid) * (1 + 1.0/9); \
end

// Series arm of impedance r + j x at w0 as a resistor rs and an inductance l, with cp across both.
// The arm then conducts at DC, so the middle node has a defined bias, and every element stays positive
// for either sign of x as long as x stays below about r/4; l is set to a quarter of r at w0 for that.
`define ARM(r, x, rs, cp, l) begin \
    l = 0.25*(r)/w0; \
    gt = (r)/((r)*(r) + (x)*(x)); \
    bt = -(x)/((r)*(r) + (x)*(x)); \
    bl = (-1 + sqrt(1 - 4*w0*w0*(l)*(l)*gt*gt))/(2*w0*(l)); \
    cp = (bt - bl)/w0; \
    rs = gt/(gt*gt + bl*bl); \
end

module rietra_section(in, out, ctl, vss);
    inout in, out, ctl, vss;
    electrical in, out, ctl, vss;
    electrical a, b, m, c;

    parameter real z0 = 50 from (0:inf);
    parameter real f0 = 2.45e9 from (0:inf);
    // control: low is the reference state, high the attenuation state
    parameter real vth = 0.6;
    parameter real vswing = 0.05 from (0:inf);

    // Each state: loss and phase of S21, both matches, and the change of S21 (negative where the state
    // compresses) at an available power of cmp_dbm, all at f0 from the section alone.

    // reference state
    parameter real loss0_db = 0.3;
    parameter real phase0_deg = 0;
    parameter real s110_db = -40;
    parameter real s110_deg = 0;
    parameter real s220_db = -40;
    parameter real s220_deg = 0;
    parameter real cmp0_db = 0;
    parameter real cmp0_dbm = 10;

    // attenuation state
    parameter real loss1_db = 1.3;
    parameter real phase1_deg = 0;
    parameter real s111_db = -40;
    parameter real s111_deg = 0;
    parameter real s221_db = -40;
    parameter real s221_deg = 0;
    parameter real cmp1_db = 0;
    parameter real cmp1_dbm = 10;

    real s21r, s21i, s11r, s11i, s22r, s22i, sqr, sqi, pr, pi, dr, di;
    real z11r, z11i, z22r, z22i, z12r, z12i;
    real yr, yi, tr, ti, wr, wi, vsrc, vmid, q, dy;
    real ra0, xa0, rb0, xb0, rc0, xc0, g30, vlim0;
    real ra1, xa1, rb1, xb1, rc1, xc1, g31, vlim1;
    real gt, bt, bl, rsa0, cpa0, la0, rsb0, cpb0, lb0, rsa1, cpa1, la1, rsb1, cpb1, lb1;
    real w0, k, rsa, rsb, cpa, cpb, la, lb, rc, cc, g3, vlim;

    analog begin
        w0 = 2*`M_PI*f0;

        // tees of both states
        `TEE(loss0_db, phase0_deg, s110_db, s110_deg, s220_db, s220_deg, ra0, xa0, rb0, xb0, rc0, xc0)
        `TEE(loss1_db, phase1_deg, s111_db, s111_deg, s221_db, s221_deg, ra1, xa1, rb1, xb1, rc1, xc1)
        `CUBIC(ra0, xa0, rb0, xb0, rc0, xc0, cmp0_db, cmp0_dbm, g30, vlim0)
        `CUBIC(ra1, xa1, rb1, xb1, rc1, xc1, cmp1_db, cmp1_dbm, g31, vlim1)

        `ARM(ra0, xa0, rsa0, cpa0, la0)
        `ARM(rb0, xb0, rsb0, cpb0, lb0)
        `ARM(ra1, xa1, rsa1, cpa1, la1)
        `ARM(rb1, xb1, rsb1, cpb1, lb1)

        // The equivalent elements hold only for arms whose reactance is small against their resistance,
        // and for a capacitive shunt branch, as in every section of the core.
        if (ra0 <= 0 || rb0 <= 0 || ra1 <= 0 || rb1 <= 0 || cpa0 < 0 || cpb0 < 0 || cpa1 < 0 || cpb1 < 0)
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
        rc = (1 - k)*rc0 + k*rc1;
        // The shunt capacitance is blended as its inverse, so that a branch without reactance (a short
        // capacitance) does not swamp the other state.
        cc = 1/max((1 - k)*(-w0*xc0) + k*(-w0*xc1), 1e-30);
        g3 = (1 - k)*g30 + k*g31;
        vlim = (1 - k)*vlim0 + k*vlim1;

        // series arms
        I(in, a) <+ V(in, a)/rsa;
        V(a, m) <+ ddt(la*I(a, m));
        I(in, m) <+ ddt(cpa*V(in, m));
        I(out, b) <+ V(out, b)/rsb;
        V(b, m) <+ ddt(lb*I(b, m));
        I(out, m) <+ ddt(cpb*V(out, m));

        // shunt branch and its compression
        I(m, c) <+ V(m, c)/rc;
        I(c, vss) <+ ddt(cc*V(c, vss));
        I(m, vss) <+ g3*pow(V(m, vss), 3)/(1 + pow(V(m, vss)/vlim, 2));
    end
endmodule
