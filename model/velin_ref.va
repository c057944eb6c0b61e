// Behavioural model of velin_ref, VREF = k R_s (I_P + I_C) with quadratic fits in temperature.

`include "constants.vams"
`include "disciplines.vams"

module velin_ref(VDD, VSS, EN, RSEL, VREF);
    inout VDD, VSS, EN, RSEL, VREF;
    electrical VDD, VSS, EN, RSEL, VREF;

    // Fits per corner from the model bench, in T - tnom. The defaults are
    // the bench's card at tt for the landed cells, to seven digits (signoff
    // sim signoff/velin.toml model --corner tt at commit 6e1f138, extracted
    // core); at tt they stay within 0.075 mV of the transistors over -20 to
    // 85 °C in both ranges. At another corner give that corner's card.
    parameter real tnom = 27.0;  // °C

    // UNIT CURRENTS
    // A, A/K and A/K^2; I_P through the core diodes, I_C from the ctat
    parameter real ip0 = 5.079881e-7;
    parameter real ip1 = 1.623956e-9;
    parameter real ip2 = 6.200546e-14;
    parameter real ic0 = 4.81749e-7;
    parameter real ic1 = -1.725767e-9;
    parameter real ic2 = -1.415007e-12;

    // OUTPUT UNITS
    // Current over one unit's, per K and per K^2, with RSEL low and high.
    // Above 5 with RSEL high, because the core units' drains cannot follow
    // VREF below the core diodes' voltage and the output units see more V_SD.
    parameter real k075_0 = 4.999911 from (0:inf);
    parameter real k075_1 = -1.445002e-5;
    parameter real k075_2 = -3.251185e-7;
    parameter real k045_0 = 5.013255 from (0:inf);
    parameter real k045_1 = -1.936991e-4;
    parameter real k045_2 = 5.058258e-7;

    // STRING
    // Ohm, Ohm/K and Ohm/K^2 at VREF; whole string, or upper segment and switch
    parameter real r075_0 = 1.790248e5 from (0:inf);
    parameter real r075_1 = 28.55196;
    parameter real r075_2 = 6.018926e-2;
    parameter real r045_0 = 9.973309e4 from (0:inf);
    parameter real r045_1 = 19.57508;
    parameter real r045_2 = 4.483698e-2;

    parameter real cout = 0.0 from [0:inf);  // F at VREF, the 10 pF load is outside

    // PINS
    parameter real vlogic = 0.5 from (0:1);  // threshold, share of the supply
    parameter real vwidth = 0.02 from (0:inf);
    parameter real vknee = 0.1 from (0:inf);  // output headroom where the units give out
    parameter real vsoft = 0.02 from (0:inf);

    real dt, iptat, ictat, k075, k045, r075, r045, k, rs, vth, enable, select, headroom;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        iptat = ip0 + ip1 * dt + ip2 * dt * dt;
        ictat = ic0 + ic1 * dt + ic2 * dt * dt;
        k075 = k075_0 + k075_1 * dt + k075_2 * dt * dt;
        k045 = k045_0 + k045_1 * dt + k045_2 * dt * dt;
        r075 = r075_0 + r075_1 * dt + r075_2 * dt * dt;
        r045 = r045_0 + r045_1 * dt + r045_2 * dt * dt;

        // Smooth thresholds keep the model continuous for Newton and the
        // transient step control.
        vth = vlogic * V(VDD, VSS);
        enable = 0.5 * (1.0 + tanh((V(EN, VSS) - vth) / vwidth));
        select = 0.5 * (1.0 + tanh((V(RSEL, VSS) - vth) / vwidth));
        headroom = 0.5 * (1.0 + tanh((V(VDD, VREF) - vknee) / vsoft));
        k = k075 + select * (k045 - k075);
        rs = r075 + select * (r045 - r075);

        // OUTPUT
        // The string is the output, so R_s is the output resistance and
        // the load's capacitor sets the output pole.
        I(VDD, VREF) <+ enable * headroom * k * (iptat + ictat);
        I(VREF, VSS) <+ V(VREF, VSS) / rs + cout * ddt(V(VREF, VSS));
    end
endmodule
