// ============================================================================
// roamix.va : behavioural model of the roamix modulator
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

module roamix(vcc, vss, lop, lon, bbip, bbin, bbqp, bbqn, pd,
              ph4, ph3, ph2, ph1, ph0, gn4, gn3, gn2, gn1, gn0, outp, outn);

inout vcc, vss, lop, lon, bbip, bbin, bbqp, bbqn, pd;
inout ph4, ph3, ph2, ph1, ph0, gn4, gn3, gn2, gn1, gn0, outp, outn;
electrical vcc, vss, lop, lon, bbip, bbin, bbqp, bbqn, pd;
electrical ph4, ph3, ph2, ph1, ph0, gn4, gn3, gn2, gn1, gn0, outp, outn;
electrical bias, wake;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

// The defaults are the typical corner. Signal path and trim: the model
// bench at tt on commit f779d72 (circuit of commit d61f15c). Supply: the
// CI run on commit d61f15c. Power-down: the wake-up runs at tt on commit
// 6a88391, an earlier circuit (model 15.7 ns to within 1 dB, transistors
// at typical up to 15.69 ns in the CI run on d61f15c).

// carrier, the divided LO
parameter real flo        = 5.25e9    from (0:inf);
parameter real points     = 40        from [8:inf);

// signal path: differential output into rload over differential baseband
parameter real gain       = 1.055     from (0:inf);
parameter real vsat       = 0.382     from (0:inf);
parameter real smooth     = 1.32      from [0.5:inf);

// untrimmed imbalance of the Q path against the I path
parameter real gimb_db    = -0.023;
parameter real phimb_deg  = -0.417;

// trim steps per code about mid scale (codes 15 and 16 lie half a step off)
parameter real phase_step_deg = 0.4858;
parameter real gain_step_db   = 0.1009;

// output: back-terminated current output
parameter real rterm      = 50        from (0:inf);
parameter real rload      = 100       from (0:inf);
parameter real iout       = 6e-3      from [0:inf);

// supply and inputs
parameter real icc        = 32.0e-3   from [0:inf);
parameter real ipd        = 0.35e-6   from [0:inf);
parameter real rin        = 200e3     from (0:inf);
parameter real rlo        = 100       from (0:inf);

// power-down: the output follows the bias with a first-order lag once the
// bias has reached half its level, so the release shows a delay
parameter real tdelay     = 12.5e-9   from (0:inf);
parameter real tau        = 1.35e-9   from (0:inf);
parameter real tentry     = 0.3e-9    from (0:inf);
parameter real knee       = 0.005     from (0:0.5);

// ----------------------------------------------------------------------------
// Behaviour
// ----------------------------------------------------------------------------

real vhalf, ph, gn, c, k, u;
real i_bb, q_bb, x, y, phi, a, envelope, scale, reff, isig;
real wt;

analog begin
    vhalf = V(vcc, vss) / 2;

    // codes, offset binary
    ph = 16 * (V(ph4, vss) > vhalf) + 8 * (V(ph3, vss) > vhalf) + 4 * (V(ph2, vss) > vhalf)
       +  2 * (V(ph1, vss) > vhalf) +     (V(ph0, vss) > vhalf);
    gn = 16 * (V(gn4, vss) > vhalf) + 8 * (V(gn3, vss) > vhalf) + 4 * (V(gn2, vss) > vhalf)
       +  2 * (V(gn1, vss) > vhalf) +     (V(gn0, vss) > vhalf);

    // trim: c Q into the I path, a gain step on the Q path
    c = tan(`M_PI / 180 * phase_step_deg * (ph - 15.5));
    k = pow(10, (gain_step_db * (gn - 15.5) + gimb_db) / 20);
    phi = `M_PI / 180 * phimb_deg;

    // modulator: (I + c Q) cos(wt) + k Q sin(wt + phi)
    i_bb = V(bbip, bbin);
    q_bb = V(bbqp, bbqn);
    x = i_bb + c * q_bb;
    y = k * q_bb;
    wt = 2 * `M_PI * flo * $abstime;
    $bound_step(1 / (flo * points));

    // Rapp compression on the output envelope
    envelope = gain * sqrt(pow(x + y * sin(phi), 2) + pow(y * cos(phi), 2));
    scale = gain / pow(1 + pow(envelope / vsat, 2 * smooth), 1 / (2 * smooth));
    a = scale * (x * cos(wt) + y * sin(wt + phi));

    // power-down: bias state, then the output's lag behind it
    u = V(pd, vss) > vhalf ? 0 : 1;
    I(bias) <+ V(bias) - u;
    I(bias) <+ ddt(V(bias)) * (u > 0.5 ? tdelay / ln(2) : tentry);
    I(wake) <+ V(wake) - 0.5 * (1 + tanh((V(bias) - 0.5) / knee));
    I(wake) <+ ddt(V(wake)) * (u > 0.5 ? tau : tentry);

    // output stage with its 50 ohm pull-ups; a differential current isig
    // gives a into rload
    reff = rterm * rload / (rload + 2 * rterm);
    isig = V(wake) * a / reff;
    I(vcc, outp) <+ V(vcc, outp) / rterm;
    I(vcc, outn) <+ V(vcc, outn) / rterm;
    I(outp, vss) <+ V(wake) * iout - isig / 2;
    I(outn, vss) <+ V(wake) * iout + isig / 2;

    // supply, inputs
    I(vcc, vss) <+ V(wake) * (icc - 2 * iout) + (1 - V(wake)) * ipd;
    I(bbip, vss) <+ V(bbip, vss) / rin;
    I(bbin, vss) <+ V(bbin, vss) / rin;
    I(bbqp, vss) <+ V(bbqp, vss) / rin;
    I(bbqn, vss) <+ V(bbqn, vss) / rin;
    I(lop, lon) <+ V(lop, lon) / rlo;
end

endmodule
