// Madtrim behavioural model: the ACM equations of the trimmed load, fed by the self-biased source
`include "constants.vams"
`include "disciplines.vams"

module madtrim(VDD, VSS, VREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5);
    inout VDD, VSS, VREF;
    input PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical VDD, VSS, VREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;

    // Load: one diode-connected stack of unit NMOS, ACM
    parameter real vt0 = 0.47;                      // V, threshold extrapolated to 0 K
    parameter real kvt = 0.17;                      // V, threshold fall from 0 K to T_R
    parameter real k2 = 0.0;                        // V, curvature of the threshold
    parameter real n = 1.45 from (0.5:inf);         // slope factor
    parameter real isu = 120e-9 from (0:inf);       // A, specific current of one unit at T_R
    parameter real isu_exp = 0.5;                   // exponent of T/T_R in isu
    parameter real isu_curv = 0.0;                  // coefficient of ln(T/T_R)^2 in isu
    parameter integer fixed_units = 71 from [1:inf);
    parameter real seg0 = 1.0 from (0:inf);         // units that each segment acts as
    parameter real seg1 = 2.0 from (0:inf);
    parameter real seg2 = 4.0 from (0:inf);
    parameter real seg3 = 8.0 from (0:inf);
    parameter real seg4 = 16.0 from (0:inf);
    parameter real seg5 = 32.0 from (0:inf);
    parameter real tnom = 27.0;                     // C, T_R

    // Source: the mirror's current into the load
    parameter real il = 22e-9 from (0:inf);         // A, at T_R, vdd_r and vref_r
    parameter real il_exp = 0.5;                    // exponent of T/T_R
    parameter real il_curv = 0.0;                   // coefficient of ln(T/T_R)^2
    parameter real il_vdd = 0.0;                    // 1/V, relative change with the supply
    parameter real il_vref = 0.0;                   // 1/V, relative change with VREF
    parameter real vdd_r = 1.2;                     // V
    parameter real vref_r = 0.4;                    // V

    // Rest of the supply current, power-down and output
    parameter real irest = 30e-9 from [0:inf);      // A, supply current beside il at T_R
    parameter real irest_exp = 0.5;
    parameter real irest_vdd = 0.0;                 // 1/V
    parameter real ipd = 40e-12 from [0:inf);       // A, power-down supply current at T_R
    parameter real ipd_exp = 10.0;
    parameter real cout = 0.3e-12 from [0:inf);     // F, output capacitance without the load

    // Logic levels and the supply at which the source runs
    parameter real vlogic = 0.02 from (0:inf);      // V, width of a pin's threshold
    parameter real vdd_on = 0.8;                    // V
    parameter real vdd_width = 0.02 from (0:inf);   // V

    real tr, ut, vt, stack, bit0, bit1, bit2, bit3, bit4, bit5, run, pd_on;
    real y, u, q, iload, isource, vref;

    analog begin
        tr = $temperature / (tnom + `P_CELSIUS0);
        ut = $vt;

        // Code: a set TRIM bit shorts its segment
        bit0 = 1.0 / (1.0 + exp(-(V(TRIM0, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        bit1 = 1.0 / (1.0 + exp(-(V(TRIM1, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        bit2 = 1.0 / (1.0 + exp(-(V(TRIM2, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        bit3 = 1.0 / (1.0 + exp(-(V(TRIM3, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        bit4 = 1.0 / (1.0 + exp(-(V(TRIM4, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        bit5 = 1.0 / (1.0 + exp(-(V(TRIM5, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        stack = fixed_units + seg0 * (1.0 - bit0) + seg1 * (1.0 - bit1) + seg2 * (1.0 - bit2)
                + seg3 * (1.0 - bit3) + seg4 * (1.0 - bit4) + seg5 * (1.0 - bit5);

        // Source on when powered and not in power-down
        pd_on = 1.0 / (1.0 + exp(-(V(PD, VSS) - 0.5 * V(VDD, VSS)) / vlogic));
        run = (1.0 - pd_on) / (1.0 + exp(-(V(VDD, VSS) - vdd_on) / vdd_width));

        // Load current from VREF: invert V = V_T(T) + n U_T F(i) for q = sqrt(1 + i) - 1,
        // which solves q + ln q = y, by Newton steps on u = ln q from a soft-plus start
        vref = V(VREF, VSS);
        vt = vt0 - kvt * tr + k2 * (tr - 1.0) * (tr - 1.0);
        y = (vref - vt) / (n * ut) + 1.0;
        if (y > 30.0)
            u = ln(y);
        else
            u = ln(ln(1.0 + exp(y)));
        u = u - (exp(u) + u - y) / (exp(u) + 1.0);
        u = u - (exp(u) + u - y) / (exp(u) + 1.0);
        u = u - (exp(u) + u - y) / (exp(u) + 1.0);
        u = u - (exp(u) + u - y) / (exp(u) + 1.0);
        u = u - (exp(u) + u - y) / (exp(u) + 1.0);
        u = u - (exp(u) + u - y) / (exp(u) + 1.0);
        q = exp(u);
        iload = isu * exp(isu_exp * ln(tr) + isu_curv * ln(tr) * ln(tr)) / stack * (q * q + 2.0 * q);

        // Mirror output into the load
        isource = il * exp(il_exp * ln(tr) + il_curv * ln(tr) * ln(tr))
                  * (1.0 + il_vdd * (V(VDD, VSS) - vdd_r)) * (1.0 + il_vref * (vref - vref_r)) * run;

        I(VDD, VREF) <+ isource;
        I(VREF, VSS) <+ iload + cout * ddt(V(VREF, VSS));
        I(VDD, VSS) <+ irest * pow(tr, irest_exp) * (1.0 + irest_vdd * (V(VDD, VSS) - vdd_r)) * run
                       + ipd * pow(tr, ipd_exp) * (1.0 - run);
    end
endmodule
