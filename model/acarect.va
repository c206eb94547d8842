`include "constants.vams"
`include "disciplines.vams"

module acarect(VDD, VSS, INP, INN, VRET, IREF, PD, IOUT);
    inout VDD, VSS, INP, INN, VRET, IREF, PD, IOUT;
    electrical VDD, VSS, INP, INN, VRET, IREF, PD, IOUT;
    electrical wake, clock, pole_pos, pole_neg, rise_pos, rise_neg, lag_pos, lag_neg;

    // TRANSFER
    parameter real a_pos = 10 from (0:inf);          // positive half, sink current over the gain resistor's
    parameter real a_neg = 10 from (0:inf);          // negative half, the same
    parameter real vos = 0;                          // input offset (V)
    parameter real vdz = 0;                          // dead zone of each half, negative for overlap (V)
    parameter real i0 = 0;                           // pedestal sink current (A)
    parameter real bandwidth = 300e3 from (0:inf);   // output pole (Hz)
    parameter real v_sat = 0.05 from (0:inf);        // output compliance scale (V)

    // GAIN RESISTOR
    parameter integer code = 28 from [0:63];         // TRIM[5:0]
    parameter real r_fixed = 83.78e3 from (0:inf);   // X to the first tap (ohm)
    parameter real r_step = 579.3 from (0:inf);      // one code (ohm)

    // PINS
    parameter real r_ref = 600e3 from (0:inf);       // IREF input resistance to VSS (ohm)
    parameter real idd = 44e-6 from [0:inf);         // supply current, awake (A)
    parameter real ipd = 1e-9 from [0:inf);          // supply current, power-down (A)

    // POWER-DOWN
    parameter real t_wake = 3e-6 from (0:inf);       // wake-up time constant of the supply and return pins (s)
    parameter real t_sleep = 50e-9 from (0:inf);     // power-down time constant (s)
    parameter real pd_width = 0.03 from (0:inf);     // transition width of the PD input (V)

    // RELEASE OF EACH HALF
    parameter real t_dead_pos = 0 from [0:inf);              // output held off after release (s)
    parameter real t_dead_neg = 0 from [0:inf);
    parameter real t_rise_pos = t_wake from (0:inf);         // rise time constant after the dead time (s)
    parameter real t_rise_neg = t_wake from (0:inf);
    parameter real overshoot_pos = 0 from [-1:inf);          // weight of the overshoot term
    parameter real overshoot_neg = 0 from [-1:inf);
    parameter real t_overshoot_pos = 1e-6 from (0:inf);      // decay time constant of the overshoot (s)
    parameter real t_overshoot_neg = 1e-6 from (0:inf);

    // The pole nodes hold each half's sink current times r_pole, 1 V for 10 uA, so that the
    // simulator's voltage tolerance (1 uV) does not swamp currents of a few microamps.
    localparam real r_pole = 1e5;

    // The clock node counts microseconds since release. It saturates at clock_full, so that an
    // operating point awake has a solution, and reads clock_full*(1 - exp(-t/(clock_full*t_unit))).
    localparam real t_unit = 1e-6;
    localparam real clock_full = 1e4;
    localparam real t_edge = 20e-9;                  // width of the end of the dead time (s)
    localparam real v_share = 1e-3;                  // width of the pedestal's hand-over between halves (V)

    real r_gain, g_pos, g_neg, v, i_pos, i_neg, share, awake, w, c, dead_pos, dead_neg, gate_pos, gate_neg;
    real release_pos, release_neg, i_out;

    analog begin
        // gain resistor at the code, each half's transconductance through it
        r_gain = r_fixed + code*r_step;
        g_pos = a_pos/r_gain;
        g_neg = a_neg/r_gain;

        // static halves, the pedestal with the half on its side of vos
        v = V(INP, INN);
        share = 0.5*(1 + tanh((v - vos)/v_share));
        i_pos = g_pos*max(v - vos - vdz, 0) + i0*share;
        i_neg = g_neg*max(vos - v - vdz, 0) + i0*(1 - share);

        // output pole of each half
        I(pole_pos) <+ (V(pole_pos) + ddt(V(pole_pos))/(`M_TWO_PI*bandwidth))/r_pole - i_pos;
        I(pole_neg) <+ (V(pole_neg) + ddt(V(pole_neg))/(`M_TWO_PI*bandwidth))/r_pole - i_neg;

        // wake-up state of the pins
        awake = 0.5*(1 - tanh((V(PD, VSS) - V(VDD, VSS)/2)/(2*pd_width)));
        w = V(wake);
        I(wake) <+ ddt(w) - awake*(1 - w)/t_wake + (1 - awake)*w/t_sleep;

        // release clock
        c = V(clock);
        I(clock) <+ ddt(c) - awake*(1 - c/clock_full)/t_unit + (1 - awake)*c/t_sleep;

        // end of each dead time, read on the clock
        dead_pos = clock_full*(1 - exp(-t_dead_pos/(clock_full*t_unit)));
        dead_neg = clock_full*(1 - exp(-t_dead_neg/(clock_full*t_unit)));
        gate_pos = 0.5*(1 + tanh((c - dead_pos)*t_unit/t_edge));
        gate_neg = 0.5*(1 + tanh((c - dead_neg)*t_unit/t_edge));

        // rise and its lag, both cleared in power-down
        I(rise_pos) <+ ddt(V(rise_pos)) - awake*(gate_pos - V(rise_pos))/t_rise_pos + (1 - awake)*V(rise_pos)/t_sleep;
        I(rise_neg) <+ ddt(V(rise_neg)) - awake*(gate_neg - V(rise_neg))/t_rise_neg + (1 - awake)*V(rise_neg)/t_sleep;
        I(lag_pos) <+ ddt(V(lag_pos)) - awake*(V(rise_pos) - V(lag_pos))/t_overshoot_pos + (1 - awake)*V(lag_pos)/t_sleep;
        I(lag_neg) <+ ddt(V(lag_neg)) - awake*(V(rise_neg) - V(lag_neg))/t_overshoot_neg + (1 - awake)*V(lag_neg)/t_sleep;

        // release of each half: the rise plus the overshoot, the rise's lead over its lag
        release_pos = V(rise_pos) + overshoot_pos*(V(rise_pos) - V(lag_pos));
        release_neg = V(rise_neg) + overshoot_neg*(V(rise_neg) - V(lag_neg));
        i_out = (release_pos*V(pole_pos) + release_neg*V(pole_neg))/r_pole;

        // pins
        I(IOUT, VSS) <+ i_out*tanh(V(IOUT, VSS)/v_sat);
        I(VRET, VSS) <+ -w*(v - vos)/r_gain;
        I(IREF, VSS) <+ V(IREF, VSS)/r_ref;
        I(VDD, VSS) <+ ipd + w*(idd - ipd);
    end
endmodule
