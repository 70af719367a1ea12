// =============================================================================
// ancvcx.va               Behavioural model of the ancvcx readout
// =============================================================================
// Notation of "A VCII-Based Stray Insensitive Analog Interface for Differential
// Capacitance Sensors" (Sensors 2019, section 3): beta is the Y-to-X current
// gain and alpha the X-to-Z voltage gain of a conveyor. Every conveyor of the
// readout inverts current, so beta is given here as a magnitude.

`include "constants.vams"
`include "disciplines.vams"

// Smooth clip of x to [low, high], rounded over 'soft'
`define softplus(x, soft) ((soft)*(max((x)/(soft), 0.0) + ln(1.0 + exp(-abs((x)/(soft))))))
`define clip(x, low, high, soft) ((low) + `softplus((x) - (low), soft) - `softplus((x) - (high), soft))

module ancvcx(AVDD, AVSS, IREF, CLK, EXC, CIN1, CIN2, VOUT);

    inout AVDD, AVSS, IREF, CLK, EXC, CIN1, CIN2, VOUT;
    electrical AVDD, AVSS, IREF, CLK, EXC, CIN1, CIN2, VOUT;

    // loop state in uA, node B above VRG, sensed plate mean
    electrical corr, b, sense;

    // clock polarity as seen by the excitation, the reference and the
    // integrator's steering, and the XA currents in uA
    electrical sexc, sref, sint, xa;

    // ---------------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------------

    // reference input and its copies
    parameter real viref     = 0.9     from (0:inf);    // IREF pin level (V)
    parameter real riref     = 10e3    from (0:inf);    // IREF input resistance
    parameter real kref      = 1.0     from (0:inf);    // 2Iref at node A per IREF current
    parameter real kfix      = 0.8     from [0:inf);    // fixed excitation share per IREF current

    // conveyors
    parameter real alpha     = 1.0     from (0:inf);
    parameter real beta_a    = 1.0     from (0:inf);    // Y to XA
    parameter real beta_b    = 1.0     from (0:inf);    // Y to XB
    parameter real vy        = 1.1     from (0:inf);    // Y level (V)
    parameter real ry        = 50      from (0:inf);
    parameter real rx        = 40e6    from (0:inf);
    parameter real rz        = 100     from (0:inf);

    // compensation loop
    parameter real tau_int   = 3.5e-6  exclude 0;       // Cint*Rint/beta6, signed
    parameter real a0        = 800     from (0:inf);    // DC loop gain
    parameter real icorr_max = 16e-6   from (0:inf);

    // output core
    parameter real rg        = 12e3    from (0:inf);
    parameter real tau_out   = 50e-9   from (0:inf);    // node B and VOUT follower
    parameter real vout0     = 2.1;                     // VOUT with no signal (V)

    // plate servo, from the design values of its filter and pair
    // tservo sums the three sections' time constants at tt, estimated
    parameter real gservo    = 1.36e-6 from (0:inf);
    parameter real tservo    = 9e-6    from (0:inf);
    parameter real iservo    = 2e-6    from (0:inf);

    // clock polarity, tanh over this voltage around AVDD/2
    parameter real vclk      = 0.05    from (0:inf);

    // lags behind CLK, each a first-order lag with the delay's area
    parameter real t_exc     = 20e-9   from [0:inf);    // XEXC output current
    parameter real t_ref     = 20e-9   from [0:inf);    // XREF output current
    parameter real t_int     = 5e-9    from [0:inf);    // integrator steering
    parameter real t_x       = 5e-9    from [0:inf);    // conveyor Y to XA

    real vdd, s, iin, iy1, iy2, ia, icorr, iexc, rb, ib, isrv;

    analog begin
        vdd = V(AVDD, AVSS);

        // +1 while CLK is high, -1 while low, smooth through the edge
        s = tanh((V(CLK, AVSS) - vdd/2)/vclk);
        I(sexc) <+ t_exc*ddt(V(sexc)) + V(sexc) - s;
        I(sref) <+ t_ref*ddt(V(sref)) + V(sref) - s;
        I(sint) <+ t_int*ddt(V(sint)) + V(sint) - s;

        // IREF into a diode-connected input
        iin = (V(IREF, AVSS) - viref)/riref;
        I(IREF, AVSS) <+ iin;

        // ---------------------------------------------------------------------
        // VCII1 and VCII2 take the plate currents at their Y inputs
        // ---------------------------------------------------------------------

        iy1 = (V(CIN1, AVSS) - vy)/ry;
        iy2 = (V(CIN2, AVSS) - vy)/ry;
        I(CIN1, AVSS) <+ iy1;
        I(CIN2, AVSS) <+ iy2;

        // ---------------------------------------------------------------------
        // Node A and the integrator
        // ---------------------------------------------------------------------

        // XREF gives s*2Iref, the XA outputs take beta*(I1 + I2)
        I(xa) <+ t_x*ddt(V(xa)) + V(xa) - 1e6*beta_a*(iy1 + iy2);
        ia = V(sref)*kref*iin - 1e-6*V(xa);

        // tau_int*dIcorr/dt = s*ia - Icorr/a0, with the state held inside its
        // clamp the way the wind-up clamp holds Cint
        icorr = `clip(V(corr), 0.0, icorr_max*1e6, 0.05)*1e-6;
        I(corr) <+ tau_int*ddt(V(corr)) + V(corr)/a0 - 1e6*V(sint)*ia;
        I(corr) <+ 1e3*(V(corr) - icorr*1e6);

        // ---------------------------------------------------------------------
        // Excitation and plate servo
        // ---------------------------------------------------------------------

        // XEXC sources while CLK is high and sinks while low
        iexc = V(sexc)*(kfix*iin + icorr);
        I(EXC, AVSS) <+ -iexc;

        // proportional current back to AVDD/2 through a low-pass of EXC
        I(sense) <+ tservo*ddt(V(sense)) + V(sense) - V(EXC, AVSS);
        isrv = iservo*tanh(gservo*(vdd/2 - V(sense))/iservo);
        I(EXC, AVSS) <+ -isrv;

        // ---------------------------------------------------------------------
        // Output core
        // ---------------------------------------------------------------------

        // +I1 through VCII1.XB and VCII5, -I2 through VCII2.XB, VCII3 and VCII4
        ib = beta_b*beta_a*(iy1 - beta_a*iy2);

        // Rg to VRG with the two X outputs of node B across it
        rb = 1.0/(1.0/rg + 2.0/rx);
        I(b) <+ (tau_out/rb)*ddt(V(b)) + V(b)/rb - ib;

        // VCII4's Z buffer drives VOUT
        I(VOUT, AVSS) <+ (V(VOUT, AVSS) - vout0 - alpha*V(b))/rz;
    end

endmodule
