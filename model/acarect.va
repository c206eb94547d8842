`include "constants.vams"
`include "disciplines.vams"

module acarect(VDD, VSS, INP, INN, VRET, IREF, PD, IOUT);
    inout VDD, VSS, INP, INN, VRET, IREF, PD, IOUT;
    electrical VDD, VSS, INP, INN, VRET, IREF, PD, IOUT;
    electrical wake, pole;

    // TRANSFER
    parameter real g_pos = 1e-4 from (0:inf);        // positive half transconductance (S)
    parameter real g_neg = 1e-4 from (0:inf);        // negative half transconductance (S)
    parameter real vos = 0;                          // input offset (V)
    parameter real vdz = 0;                          // dead zone of each half, negative for overlap (V)
    parameter real i0 = 0;                           // pedestal sink current (A)
    parameter real bandwidth = 300e3 from (0:inf);   // output pole (Hz)
    parameter real v_sat = 0.05 from (0:inf);        // output compliance scale (V)

    // PINS
    parameter real r_ret = 100e3 from (0:inf);       // gain resistor between X and VRET (ohm)
    parameter real r_ref = 600e3 from (0:inf);       // IREF input resistance to VSS (ohm)
    parameter real idd = 44e-6 from [0:inf);         // supply current, awake (A)
    parameter real ipd = 1e-9 from [0:inf);          // supply current, power-down (A)

    // POWER-DOWN
    parameter real t_wake = 3e-6 from (0:inf);       // wake-up time constant (s)
    parameter real t_sleep = 50e-9 from (0:inf);     // power-down time constant (s)
    parameter real pd_width = 0.03 from (0:inf);     // transition width of the PD input (V)

    // The pole node holds the sink current times r_pole, 1 V for 10 uA, so that the
    // simulator's voltage tolerance (1 uV) does not swamp currents of a few microamps.
    localparam real r_pole = 1e5;

    real v, i_static, awake, w;

    analog begin
        v = V(INP, INN);
        i_static = g_pos*max(v - vos - vdz, 0) + g_neg*max(vos - v - vdz, 0) + i0;

        // wake-up state
        awake = 0.5*(1 - tanh((V(PD, VSS) - V(VDD, VSS)/2)/(2*pd_width)));
        w = V(wake);
        I(wake) <+ ddt(w) - awake*(1 - w)/t_wake + (1 - awake)*w/t_sleep;

        // output pole
        I(pole) <+ (V(pole) + ddt(V(pole))/(`M_TWO_PI*bandwidth))/r_pole - i_static;

        // pins
        I(IOUT, VSS) <+ w*V(pole)/r_pole*tanh(V(IOUT, VSS)/v_sat);
        I(VRET, VSS) <+ -w*(v - vos)/r_ret;
        I(IREF, VSS) <+ V(IREF, VSS)/r_ref;
        I(VDD, VSS) <+ ipd + w*(idd - ipd);
    end
endmodule
