Output settling
===============

After each clock edge VOUT must come within 1% of its final value in 40% of
the half period (1.0 us), and the design aims at 30%. The error at 40% of
the half has three parts: the output buffer (VOUT - B), node B itself (the
conveyor chain into Rg), and the change of Icorr within the half, which
moves the plate currents and with them node B. The final value is the mean
over the last 10% of the half, as in the settling bench.

1. Design
---------

VCII4's Z buffer is a folded FVF. Its source gives 30 uA, so VOUT follows
the 0.24 V step of node B within the edge, and the shunt gate (fn) moves by
about 0.1 V at an edge. The follower runs at 10 uA. The loop is compensated
by an rppd resistor in series with two 30 um cap_cmim units from fn to
ground. rppd has a small temperature coefficient, so the network's own time
constant stays near 30 ns at every corner. The table below gives its values
at the three corners.

=======  ============  ==============  ===================  ========================
Corner   rppd (kOhm)   Capacitor (pF)  Time constant (ns)   FVF phase margin (deg)
=======  ============  ==============  ===================  ========================
tt       10.35         2.71            28.0                 71.4
ss_cold  11.27         2.98            33.6                 74.1
ff_hot   9.50          2.44            23.2                 64.0
=======  ============  ==============  ===================  ========================

The phase margin is the worse of the two VCII4 cases of the fvf bench.

A DC current difference between the integrator's two steered legs ramps
Cint up in one half and down in the other, so Icorr changes through every
half. The Y sink and the diode of VCII6 are therefore built from the same
units as the leg devices. With the clock held in either phase, as in the
operating points of the intgain bench, the two legs then differ by 0.7 to
3.4 nA at the three corners, against 34 to 38 nA with one wide sink and one
wide diode. The charge of the edge transient at node A still moves Cint by
2 to 3 mV, but most of that motion has returned 0.5 us after the edge, and
Icorr changes by at most 13 nA from 40% of the half to its end (section 2).
The legs are therefore not steered away from Cint after the edges.

2. Settling at the sign-off corners
-----------------------------------

The table below gives the settling figure of the settling bench (worst edge
of x = +0.9 and -0.9, and x = +0.9 alone) and the parts of the error at 40%
of the half from the settleparts bench at x = 0.9 and Cp = 10 pF. Each part
is its value at 40% of the half less its final value, and the Icorr column
is the change from 40% of the half to its end. The band is 1% of the
amplitude.

=======  ===========  ============  =========  ==================  ===================  ==================  ===================  ===================  ====================
Corner   Settling     Settling at   Band (mV)  VOUT - B, rising    VOUT - B, falling    B, rising edge      B, falling edge      Icorr, rising edge   Icorr, falling edge
         (%)          x = +0.9 (%)             edge (mV)           edge (mV)            (mV)                (mV)                 (nA)                 (nA)
=======  ===========  ============  =========  ==================  ===================  ==================  ===================  ===================  ====================
tt       21.00        18.98         1.077      -0.0009             +0.0003              -0.048              -0.055               +5.5                 -7.1
ss_cold  22.01        20.84         1.169      -0.0007             -0.0003              +0.095              -0.094               +1.2                 -3.8
ff_hot   21.16        18.72         0.996      +0.0001             +0.0012              -0.018              -0.145               +12.7                -6.6
=======  ===========  ============  =========  ==================  ===================  ==================  ===================  ===================  ====================

Runs of 20 us of the same fixture, with node B and fn saved, show where the
rest of the error lies. From 0.5 us after an edge VOUT - B stays within
0.25 mV at every corner, so node B carries nearly all of the error at 20%
of the half. The shunt gate fn moves by 0.09 to 0.13 V at the edges.

3. Runs
-------

Every figure above comes from one run of each bench at each corner on
2026-12-24, with every block on its schematic, the output core included.
The runs are listed below.

===================  ===================================================================================
Figures              Command
===================  ===================================================================================
Settling             ``signoff sim signoff/ancvcx.toml settling --corner CORNER --schematic``
Parts at 40%         ``signoff sim signoff/ancvcx.toml settleparts --corner CORNER --schematic``
Phase margin         ``signoff sim signoff/ancvcx.toml fvf --corner CORNER --schematic``
===================  ===================================================================================

The resistor and capacitor values were read from the kit's models at each
corner with the same devices on their own.
