// One output branch of klarefcal against temperature, supply and trim code.
`include "constants.vams"
`include "disciplines.vams"

module klarefcal_branch(vdd, vss, iout);
    inout vdd, vss, iout;
    electrical vdd, vss, iout;

    // TEMPERATURES
    parameter real tnom = 27.0;                  // C, reference of every coefficient below

    // PNP ARRAY
    parameter real vg0 = 1.17 from (0:inf);      // V, extrapolated bandgap
    parameter real vbe0 = 0.65 from (0:inf);     // V, VBE of Q1 at tnom and ibias0
    parameter real eta = 3.5;                    // VBE curvature at a PTAT emitter current
    parameter real ibias0 = 5u from (0:inf);     // A, emitter current of the VBE characterisation at tnom
    parameter real ratio = 8.0 from (1:inf);     // Q2 over Q1, as seen in delta-VBE at tnom
    parameter real ratio_tc1 = 0.0;

    // RESISTOR ARRAY
    parameter real r0 = 10k from (0:inf);
    parameter real r0_tc1 = 0.0;
    parameter real r0_tc2 = 0.0;
    parameter real r1 = 130k from (0:inf);
    parameter real r1_tc1 = 0.0;
    parameter real r1_tc2 = 0.0;
    parameter real r2 = 130k from (0:inf);
    parameter real r2_tc1 = 0.0;
    parameter real r2_tc2 = 0.0;
    parameter real tap = 0.6 from (0:1);         // ma over a and mb over b, from the unit counts

    // MIRRORS
    parameter real k_mirror = 1.0 from (0:inf);  // branch over core current at tnom
    parameter real k_tc1 = 0.0;
    parameter real lambda = 0.0;                 // 1/V, about 1.8 V

    // AMPLIFIER AND TRIM DAC
    // The raw offset is v(inn) - v(inp) at code 100000, and each code up lowers it by one step.
    parameter real vos0 = 0.0;
    parameter real vos_tc1 = 0.0;
    parameter real vos_tc2 = 0.0;
    parameter real step0 = 0.3m from (0:inf);
    parameter real step_tc1 = 0.0;
    parameter real step_tc2 = 0.0;
    parameter integer code = 32 from [0:63];

    real temp, t0, dt, vt, r0t, r1t, r2t, iptat, vbe, icore;
    real vos, step, vos_eff, g_off, iout_value;

    analog begin
        temp = $temperature;
        t0 = tnom + `P_CELSIUS0;
        dt = temp - t0;
        vt = $vt(temp);

        // RESISTORS
        r0t = r0 * (1 + r0_tc1 * dt + r0_tc2 * dt * dt);
        r1t = r1 * (1 + r1_tc1 * dt + r1_tc2 * dt * dt);
        r2t = r2 * (1 + r2_tc1 * dt + r2_tc2 * dt * dt);

        // CORE
        // Q1 carries the PTAT current of R0, so its VBE is moved from the characterisation's T/T0 current.
        iptat = vt * ln(ratio * (1 + ratio_tc1 * dt)) / r0t;
        vbe = vg0 - (vg0 - vbe0) * temp / t0 - eta * vt * ln(temp / t0) + vt * ln(iptat / (ibias0 * temp / t0));
        icore = vbe / r1t + iptat;

        // OFFSET AND TRIM
        // An offset Vos lowers b by Vos / tap, against R2 and R0. The emitter currents part by that, and
        // delta-VBE and VBE1 follow them, which adds VT / (Iptat R) to each path.
        vos = vos0 + vos_tc1 * dt + vos_tc2 * dt * dt;
        step = step0 * (1 + step_tc1 * dt + step_tc2 * dt * dt);
        vos_eff = vos - step * (code - 32);
        g_off = -(1 + vt / (iptat * r1t)) * ((1 + vt / (iptat * r2t)) / r0t + 1 / r2t) / (tap * icore);

        // BRANCH
        iout_value = k_mirror * (1 + k_tc1 * dt) * icore * (1 + g_off * vos_eff) * (1 + lambda * (V(vdd, vss) - 1.8));
        I(vdd, iout) <+ iout_value;
    end
endmodule
