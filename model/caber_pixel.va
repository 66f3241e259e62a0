// Caber pixel, continuous-time behavioural model
//
// Ports are those of the transistor pixel (cells/caber_pixel.sp), so a bench instantiates either.
// scripts/model_fit.py fits the colour, receptor, follower, channel input, filter, trip, speed,
// release and level parameters at each corner from block simulations of the transistor pixel
// and prints them. C_F, C_S, the amplifier's gain, transconductance and load keep their
// defaults (the fit sets C_P, C_N and the filter's pole against them, and only the ratios and
// the total delay reach the outputs), as do the speed and edge parameters of the reset, filter
// reset, request and injector terms. The model has no temperature or supply law of its own.
//
// Signal chain, per colour and channel:
//   photodiode node   held at photodiode_*_level through photodiode_conductance; the current
//                     taken there, plus the injector's and the dark current, is the receptor's I
//   receptor          C dV/dt = (I / slope) (V_settled - V),
//                     V_settled = level -+ slope (inversion(I) - inversion(1 nA)) (falls with
//                     light for red and blue, rises for green), so tau = C slope / I;
//                     inversion(I) = 2 ln(exp(sqrt(I / I_s)) - 1), the feedback device's law,
//                     is ln(I / I_s) in weak inversion, and its slope per e-fold rises by about
//                     sqrt(I / I_s) / 2 toward strong inversion
//   follower          level + gain (V_receptor - receptor level at 1 nA)
//   channel           C_colour and C_green from the followers, C_F and C_S on the summing node;
//                     amplifier of finite gain A with output level amplifier_level at its input
//                     balance, transconductance gm into C_L; reset switch a conductance closed
//                     by ACK above vdd/2
//   filter            tau dV_filtered/dt = range tanh(u / range), u = V_amplifier + offset
//                     - V_filtered, while ACK is low: a pole of *_filter_tau for small moves and
//                     a slew of range / tau for large ones, as the transconductor's tail current
//                     limits it; range is *_filter_rise for u > 0 and *_filter_fall below, as
//                     the pixel's filter rises faster than it falls; while ACK is high the
//                     filter follows the amplifier within filter_reset_tau
//   release step      charge delivered to the summing node as ACK falls through vdd/4, after the
//                     reset has opened, sized so that the amplifier output moves by *_release_step
//   comparators       stages that integrate the tanh-limited overdrive of the filter past
//                     amplifier_level + *_trip_on (or below amplifier_level + *_trip_off)
//                     at *_speed_*, between 0 and 1 V; REQ_ON and REQ_OFF follow the stages
//                     through a conductance
//
// Parameters and units (* is red, green or blue; ch is rg or bg):
//   photodiode_*_level V, photodiode_conductance S
//   receptor_*_slope V per e-fold, receptor_*_level V, receptor_*_capacitance F,
//   receptor_*_dark A, receptor_*_specific A
//   follower_*_gain V/V, follower_*_level V
//   capacitor_feedback F, capacitor_summing F, ch_capacitor_colour F, ch_capacitor_green F
//   ch_trip_on V, ch_trip_off V, ch_release_step V, ch_speed_on 1/(V s), ch_speed_off 1/(V s)
//   amplifier_gain V/V, amplifier_level V, amplifier_transconductance S,
//   amplifier_capacitance F
//   reset_conductance S, reset_leakage S, reset_edge V
//   ch_filter_tau s, ch_filter_offset V, ch_filter_rise V, ch_filter_fall V,
//   filter_reset_tau s
//   comparator_width V, clamp_rate 1/s, clamp_edge V, request_conductance S
//   injector_resistance ohm, injector_gain A/A
//
// The bias lines VB_* are loads of nothing: the fit holds only at the bias the benches give.
// IBASE and ISTEP are resistive loads whose currents, with TEST high, join the receptors'
// currents (ISTEP into red with SEL_R high, into blue with SEL_B high), as the injector's
// mirrors do. No supply current is modelled.

`include "disciplines.vams"

module caber_pixel(VDD, VSS, PD_R, PD_G, PD_B, VB_PRN, VB_CASN, VB_PRP, VB_CASP, VB_SFN,
                   VB_SFP, VB_DIFF, VB_CASD, VB_ON, VB_OFF, ACK_RG, ACK_BG, REQ_ON_RG,
                   REQ_OFF_RG, REQ_ON_BG, REQ_OFF_BG, TEST, SEL_R, SEL_B, IBASE, ISTEP, VB_FILT);

    inout VDD, VSS, PD_R, PD_G, PD_B, VB_PRN, VB_CASN, VB_PRP, VB_CASP, VB_SFN, VB_SFP,
          VB_DIFF, VB_CASD, VB_ON, VB_OFF, ACK_RG, ACK_BG, REQ_ON_RG, REQ_OFF_RG, REQ_ON_BG,
          REQ_OFF_BG, TEST, SEL_R, SEL_B, IBASE, ISTEP, VB_FILT;
    electrical VDD, VSS, PD_R, PD_G, PD_B, VB_PRN, VB_CASN, VB_PRP, VB_CASP, VB_SFN, VB_SFP,
               VB_DIFF, VB_CASD, VB_ON, VB_OFF, ACK_RG, ACK_BG, REQ_ON_RG, REQ_OFF_RG,
               REQ_ON_BG, REQ_OFF_BG, TEST, SEL_R, SEL_B, IBASE, ISTEP, VB_FILT;

    electrical receptor_r, receptor_g, receptor_b;
    electrical summing_rg, amplifier_rg, filtered_rg, summing_bg, amplifier_bg, filtered_bg;
    electrical released_rg, released_bg;
    electrical on_rg, off_rg, on_bg, off_bg;

    // photodiode nodes
    parameter real photodiode_red_level = 1.3 from (0:inf);         // V, PD_R at 1 nA
    parameter real photodiode_green_level = 0.45 from (0:inf);      // V, PD_G at 1 nA
    parameter real photodiode_blue_level = 1.3 from (0:inf);        // V, PD_B at 1 nA
    parameter real photodiode_conductance = 1e-3 from (0:inf);      // S, hold of each PD node

    // receptors: slope n U_T per e-fold, output at 1 nA, pole capacitance, dark current
    parameter real receptor_red_slope = 0.035 from (0:inf);         // V
    parameter real receptor_red_level = 1.0;                        // V
    parameter real receptor_red_capacitance = 60e-15 from (0:inf);  // F
    parameter real receptor_red_dark = 1e-15 from (0:inf);          // A
    parameter real receptor_red_specific = 1 from (0:inf);          // A, I_s
    parameter real receptor_green_slope = 0.035 from (0:inf);       // V
    parameter real receptor_green_level = 0.8;                      // V
    parameter real receptor_green_capacitance = 60e-15 from (0:inf);// F
    parameter real receptor_green_dark = 1e-15 from (0:inf);        // A
    parameter real receptor_green_specific = 1 from (0:inf);        // A, I_s
    parameter real receptor_blue_slope = 0.035 from (0:inf);        // V
    parameter real receptor_blue_level = 1.0;                       // V
    parameter real receptor_blue_capacitance = 60e-15 from (0:inf); // F
    parameter real receptor_blue_dark = 1e-15 from (0:inf);         // A
    parameter real receptor_blue_specific = 1 from (0:inf);         // A, I_s

    // followers: small-signal gain and output at 1 nA
    parameter real follower_red_gain = 0.85;                        // V/V
    parameter real follower_red_level = 1.2;                        // V
    parameter real follower_green_gain = 0.85;                      // V/V
    parameter real follower_green_level = 0.5;                      // V
    parameter real follower_blue_gain = 0.85;                       // V/V
    parameter real follower_blue_level = 1.2;                       // V

    // channels: input capacitors, trip points from the reset level, release step
    parameter real capacitor_feedback = 17e-15 from (0:inf);        // F, C_F
    parameter real capacitor_summing = 30e-15 from [0:inf);         // F, C_S, input gate and wiring
    parameter real rg_capacitor_colour = 204e-15 from (0:inf);      // F, C_P from red
    parameter real rg_capacitor_green = 204e-15 from (0:inf);       // F, C_N from green
    parameter real rg_trip_on = 0.06;                               // V
    parameter real rg_trip_off = -0.04;                             // V
    parameter real rg_release_step = 0.006;                         // V
    parameter real bg_capacitor_colour = 204e-15 from (0:inf);      // F, C_P from blue
    parameter real bg_capacitor_green = 204e-15 from (0:inf);       // F, C_N from green
    parameter real bg_trip_on = 0.06;                               // V
    parameter real bg_trip_off = -0.04;                             // V
    parameter real bg_release_step = 0.006;                         // V

    // amplifier and reset
    parameter real amplifier_gain = 5000 from (1:inf);              // V/V, open loop
    parameter real amplifier_level = 1.0;                           // V, output at reset
    parameter real amplifier_transconductance = 1e-6 from (0:inf);  // S
    parameter real amplifier_capacitance = 40e-15 from (0:inf);     // F, output node
    parameter real reset_conductance = 1e-5 from (0:inf);           // S, switch closed
    parameter real reset_leakage = 1e-16 from [0:inf);              // S, switch open
    parameter real reset_edge = 0.05 from (0:inf);                  // V, tanh width on ACK

    // filter between the amplifier and the comparators
    parameter real rg_filter_tau = 1e-9 from (0:inf);               // s, ACK low
    parameter real bg_filter_tau = 1e-9 from (0:inf);               // s, ACK low
    parameter real rg_filter_offset = 0;                            // V, ACK low
    parameter real bg_filter_offset = 0;                            // V, ACK low
    parameter real rg_filter_rise = 1 from (0:inf);                 // V, range rising
    parameter real rg_filter_fall = 1 from (0:inf);                 // V, range falling
    parameter real bg_filter_rise = 1 from (0:inf);                 // V, range rising
    parameter real bg_filter_fall = 1 from (0:inf);                 // V, range falling
    parameter real filter_reset_tau = 0.1e-6 from (0:inf);          // s, ACK high

    // comparators and request drivers
    parameter real rg_speed_on = 1e7 from (0:inf);                  // 1/(V s), stage slew per overdrive
    parameter real rg_speed_off = 1e7 from (0:inf);                 // 1/(V s)
    parameter real bg_speed_on = 1e7 from (0:inf);                  // 1/(V s)
    parameter real bg_speed_off = 1e7 from (0:inf);                 // 1/(V s)
    parameter real comparator_width = 0.05 from (0:inf);            // V, overdrive at which a stage's slew saturates
    parameter real clamp_rate = 1e9 from (0:inf);                   // 1/s, stage held to its rails
    parameter real clamp_edge = 2e-3 from (0:inf);                  // V, softness of the rails
    parameter real request_conductance = 1e-4 from (0:inf);         // S

    // injector
    parameter real injector_resistance = 1e6 from (0:inf);          // ohm, IBASE and ISTEP loads
    parameter real injector_gain = 1.0 from [0:inf);                // A/A

    // the feedback device's law: ln(I / I_s) in weak inversion, 2 sqrt(I / I_s) in strong
    analog function real inversion;
        input current, specific;
        real current, specific;
        begin
            inversion = 2 * ln(exp(sqrt(current / specific)) - 1);
        end
    endfunction

    real vdd, test_on, red_select, blue_select, base_current, step_current;
    real current_r, current_g, current_b;
    real light_r, light_g, light_b, settled_r, settled_g, settled_b, tau_r, tau_g, tau_b;
    real divisor_rg, divisor_bg, closed_rg, closed_bg;
    real drive_rg, drive_bg, pull_rg, pull_bg;

    analog begin
        vdd = V(VDD, VSS);

        // injector
        test_on = 0.5 * (1 + tanh((V(TEST, VSS) - vdd / 2) / reset_edge));
        red_select = 0.5 * (1 + tanh((V(SEL_R, VSS) - vdd / 2) / reset_edge));
        blue_select = 0.5 * (1 + tanh((V(SEL_B, VSS) - vdd / 2) / reset_edge));
        base_current = V(IBASE, VSS) / injector_resistance;
        step_current = V(ISTEP, VSS) / injector_resistance;
        I(IBASE, VSS) <+ base_current;
        I(ISTEP, VSS) <+ step_current;

        // photodiode nodes
        I(PD_R, VSS) <+ photodiode_conductance * (V(PD_R, VSS) - photodiode_red_level);
        I(PD_G, VSS) <+ photodiode_conductance * (V(PD_G, VSS) - photodiode_green_level);
        I(PD_B, VSS) <+ photodiode_conductance * (V(PD_B, VSS) - photodiode_blue_level);
        // The smooth floor keeps the current positive while a bench edge drives a PD node
        // the other way.
        light_r = photodiode_conductance * (V(PD_R, VSS) - photodiode_red_level)
                  + injector_gain * test_on * (base_current + red_select * step_current);
        light_g = photodiode_conductance * (photodiode_green_level - V(PD_G, VSS))
                  + injector_gain * test_on * base_current;
        light_b = photodiode_conductance * (V(PD_B, VSS) - photodiode_blue_level)
                  + injector_gain * test_on * (base_current + blue_select * step_current);
        current_r = receptor_red_dark + 0.5 * (light_r + sqrt(light_r * light_r + 1e-32));
        current_g = receptor_green_dark + 0.5 * (light_g + sqrt(light_g * light_g + 1e-32));
        current_b = receptor_blue_dark + 0.5 * (light_b + sqrt(light_b * light_b + 1e-32));

        // Receptors: the feedback device's transconductance I/slope pulls the output toward
        // its settled level against C, so tau = C slope / I. The node is scaled to 1 pF, which
        // keeps its conductance above the pivot tolerance in the dark.
        settled_r = receptor_red_level - receptor_red_slope
            * (inversion(current_r, receptor_red_specific) - inversion(1e-9, receptor_red_specific));
        settled_g = receptor_green_level + receptor_green_slope
            * (inversion(current_g, receptor_green_specific) - inversion(1e-9, receptor_green_specific));
        settled_b = receptor_blue_level - receptor_blue_slope
            * (inversion(current_b, receptor_blue_specific) - inversion(1e-9, receptor_blue_specific));
        tau_r = receptor_red_capacitance * receptor_red_slope / current_r;
        tau_g = receptor_green_capacitance * receptor_green_slope / current_g;
        tau_b = receptor_blue_capacitance * receptor_blue_slope / current_b;
        I(receptor_r, VSS) <+ 1e-12 * ddt(V(receptor_r, VSS)) + 1e-12 / tau_r * (V(receptor_r, VSS) - settled_r);
        I(receptor_g, VSS) <+ 1e-12 * ddt(V(receptor_g, VSS)) + 1e-12 / tau_g * (V(receptor_g, VSS) - settled_g);
        I(receptor_b, VSS) <+ 1e-12 * ddt(V(receptor_b, VSS)) + 1e-12 / tau_b * (V(receptor_b, VSS) - settled_b);

        // channel input capacitors, from the followers' outputs
        I(summing_rg, VSS) <+ rg_capacitor_colour * ddt(V(summing_rg, VSS)
            - follower_red_level - follower_red_gain * (V(receptor_r, VSS) - receptor_red_level));
        I(summing_rg, VSS) <+ rg_capacitor_green * ddt(V(summing_rg, VSS)
            - follower_green_level - follower_green_gain * (V(receptor_g, VSS) - receptor_green_level));
        I(summing_bg, VSS) <+ bg_capacitor_colour * ddt(V(summing_bg, VSS)
            - follower_blue_level - follower_blue_gain * (V(receptor_b, VSS) - receptor_blue_level));
        I(summing_bg, VSS) <+ bg_capacitor_green * ddt(V(summing_bg, VSS)
            - follower_green_level - follower_green_gain * (V(receptor_g, VSS) - receptor_green_level));
        I(summing_rg, VSS) <+ capacitor_summing * ddt(V(summing_rg, VSS));
        I(summing_bg, VSS) <+ capacitor_summing * ddt(V(summing_bg, VSS));
        I(summing_rg, amplifier_rg) <+ capacitor_feedback * ddt(V(summing_rg, amplifier_rg));
        I(summing_bg, amplifier_bg) <+ capacitor_feedback * ddt(V(summing_bg, amplifier_bg));

        // amplifiers: inverting, gain A about amplifier_level, transconductance gm into C_L
        I(amplifier_rg, VSS) <+ amplifier_transconductance * (V(summing_rg, VSS) - amplifier_level)
            + amplifier_transconductance / amplifier_gain * (V(amplifier_rg, VSS) - amplifier_level)
            + amplifier_capacitance * ddt(V(amplifier_rg, VSS));
        I(amplifier_bg, VSS) <+ amplifier_transconductance * (V(summing_bg, VSS) - amplifier_level)
            + amplifier_transconductance / amplifier_gain * (V(amplifier_bg, VSS) - amplifier_level)
            + amplifier_capacitance * ddt(V(amplifier_bg, VSS));

        // reset switches
        closed_rg = 0.5 * (1 + tanh((V(ACK_RG, VSS) - vdd / 2) / reset_edge));
        closed_bg = 0.5 * (1 + tanh((V(ACK_BG, VSS) - vdd / 2) / reset_edge));
        I(summing_rg, amplifier_rg) <+ (reset_leakage + reset_conductance * closed_rg) * V(summing_rg, amplifier_rg);
        I(summing_bg, amplifier_bg) <+ (reset_leakage + reset_conductance * closed_bg) * V(summing_bg, amplifier_bg);

        // Filters: tau dV_filtered/dt = range tanh(u / range), u = V_amplifier + offset
        // - V_filtered, range rise or fall by the sign of u, while ACK is low; while it is high
        // the reset gate ties the filter to the amplifier within filter_reset_tau. Both ranges
        // give the slope 1 at u = 0, so the pole is the same either way. The node is scaled
        // to 1 pF.
        drive_rg = V(amplifier_rg, filtered_rg) + rg_filter_offset;
        drive_bg = V(amplifier_bg, filtered_bg) + bg_filter_offset;
        if (drive_rg > 0)
            pull_rg = rg_filter_rise * tanh(drive_rg / rg_filter_rise);
        else
            pull_rg = rg_filter_fall * tanh(drive_rg / rg_filter_fall);
        if (drive_bg > 0)
            pull_bg = bg_filter_rise * tanh(drive_bg / bg_filter_rise);
        else
            pull_bg = bg_filter_fall * tanh(drive_bg / bg_filter_fall);
        I(filtered_rg, VSS) <+ 1e-12 * (ddt(V(filtered_rg, VSS))
            - (1 - closed_rg) / rg_filter_tau * pull_rg
            - closed_rg / filter_reset_tau * V(amplifier_rg, filtered_rg));
        I(filtered_bg, VSS) <+ 1e-12 * (ddt(V(filtered_bg, VSS))
            - (1 - closed_bg) / bg_filter_tau * pull_bg
            - closed_bg / filter_reset_tau * V(amplifier_bg, filtered_bg));

        // Release step: a charge that follows ACK through vdd/4, where the switch is already
        // open, so the charge lands on C_F whole. As ACK rises the opposite charge comes first
        // and the closing switch clears it. The ACK law drives a node of its own, so that the
        // charge is linear in a node voltage: a ddt of the tanh itself did not conserve charge
        // in ngspice (the step came out 0.5 to 2.6 times its size with the ACK edge).
        divisor_rg = capacitor_feedback + (capacitor_feedback + capacitor_summing
            + rg_capacitor_colour + rg_capacitor_green) / amplifier_gain;
        divisor_bg = capacitor_feedback + (capacitor_feedback + capacitor_summing
            + bg_capacitor_colour + bg_capacitor_green) / amplifier_gain;
        I(released_rg, VSS) <+ V(released_rg, VSS) - 0.5 * (1 - tanh((V(ACK_RG, VSS) - vdd / 4) / reset_edge));
        I(released_bg, VSS) <+ V(released_bg, VSS) - 0.5 * (1 - tanh((V(ACK_BG, VSS) - vdd / 4) / reset_edge));
        I(summing_rg, VSS) <+ ddt(rg_release_step * divisor_rg * V(released_rg, VSS));
        I(summing_bg, VSS) <+ ddt(bg_release_step * divisor_bg * V(released_bg, VSS));

        // Comparators: each stage integrates the amplifier's overdrive past its trip point,
        // as the real stage's weak load does, and is held between 0 and 1 V. A ramp of R V/s
        // then crosses the stage's midpoint sqrt(R / speed) past the trip point.
        I(on_rg, VSS) <+ 1e-12 * (ddt(V(on_rg, VSS)) - rg_speed_on * comparator_width
            * tanh((V(filtered_rg, VSS) - amplifier_level - rg_trip_on) / comparator_width)
            + clamp_rate * (clamp_edge * ln(1 + limexp((V(on_rg, VSS) - 1) / clamp_edge))
                            - clamp_edge * ln(1 + limexp(-V(on_rg, VSS) / clamp_edge))));
        I(off_rg, VSS) <+ 1e-12 * (ddt(V(off_rg, VSS)) - rg_speed_off * comparator_width
            * tanh((amplifier_level + rg_trip_off - V(filtered_rg, VSS)) / comparator_width)
            + clamp_rate * (clamp_edge * ln(1 + limexp((V(off_rg, VSS) - 1) / clamp_edge))
                            - clamp_edge * ln(1 + limexp(-V(off_rg, VSS) / clamp_edge))));
        I(on_bg, VSS) <+ 1e-12 * (ddt(V(on_bg, VSS)) - bg_speed_on * comparator_width
            * tanh((V(filtered_bg, VSS) - amplifier_level - bg_trip_on) / comparator_width)
            + clamp_rate * (clamp_edge * ln(1 + limexp((V(on_bg, VSS) - 1) / clamp_edge))
                            - clamp_edge * ln(1 + limexp(-V(on_bg, VSS) / clamp_edge))));
        I(off_bg, VSS) <+ 1e-12 * (ddt(V(off_bg, VSS)) - bg_speed_off * comparator_width
            * tanh((amplifier_level + bg_trip_off - V(filtered_bg, VSS)) / comparator_width)
            + clamp_rate * (clamp_edge * ln(1 + limexp((V(off_bg, VSS) - 1) / clamp_edge))
                            - clamp_edge * ln(1 + limexp(-V(off_bg, VSS) / clamp_edge))));

        // request drivers
        I(REQ_ON_RG, VSS) <+ request_conductance * (V(REQ_ON_RG, VSS)
            - 0.5 * vdd * (1 + tanh((V(on_rg, VSS) - 0.5) / 0.05)));
        I(REQ_OFF_RG, VSS) <+ request_conductance * (V(REQ_OFF_RG, VSS)
            - 0.5 * vdd * (1 + tanh((V(off_rg, VSS) - 0.5) / 0.05)));
        I(REQ_ON_BG, VSS) <+ request_conductance * (V(REQ_ON_BG, VSS)
            - 0.5 * vdd * (1 + tanh((V(on_bg, VSS) - 0.5) / 0.05)));
        I(REQ_OFF_BG, VSS) <+ request_conductance * (V(REQ_OFF_BG, VSS)
            - 0.5 * vdd * (1 + tanh((V(off_bg, VSS) - 0.5) / 0.05)));
    end
endmodule
