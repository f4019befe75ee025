`include "disciplines.vams"

module converter_model(vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout);
    inout vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout;
    electrical vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout;
    electrical ramp, trip, pulse, elapsed, master, half;

    // input charge of one ramp, dead time of one ramp, and leakage drawn from the summing node,
    // positive in the direction of the input current; defaults from the model bench at tt
    parameter real cdv = 999.79e-15 from (0:inf);
    parameter real td = 33.233e-9 from (0:inf);
    parameter real leakage = 0.99e-12;
    parameter real width = 16.774e-9 from (0:inf);

    parameter real vpin = 0.35;
    parameter real rpin = 1e3 from (0:inf);
    parameter real rbias = 300e3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);
    parameter real hysteresis = 1e-3 from (0:0.1);
    parameter real settling = 0.2e-9 from (0:inf);

    real g, supply, test, clear, selected, reset, expired, shown;
    real ramp_level, tripped, pulsed, time_share, master_level, half_level;

    analog function real high;
        input x, spread;
        real x, spread;
        high = 0.5 * (1 + tanh(x / spread));
    endfunction

    // smoothstep from 0 to 1 as x goes from 0 to 1, flat outside, so that a closed gate passes nothing
    analog function real step;
        input x;
        real x, y;
        begin
            y = min(max(x, 0), 1);
            step = y * y * (3 - 2 * y);
        end
    endfunction

    analog begin
        // The logic states are levels from 0 to 1 on nodes of 1 mS, so that their
        // currents stand far above abstol.
        g = 1e-3;
        supply = V(vdd, vss);
        ramp_level = V(ramp);
        tripped = V(trip);
        pulsed = V(pulse);
        time_share = V(elapsed);
        master_level = V(master);
        half_level = V(half);

        // logic inputs
        test = step((V(tm, vss) / max(supply, 0.1) - 0.3) / 0.4);
        clear = step((V(por, vss) / max(supply, 0.1) - 0.3) / 0.4);

        // input pins
        I(iin, vss) <+ (V(iin, vss) - vpin) / rpin;
        I(itest, vss) <+ (V(itest, vss) - vpin) / rpin;
        selected = ((1 - test) * (V(iin, vss) - vpin) + test * (V(itest, vss) - vpin)) / rpin;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
        I(int_ref, vss) <+ 1e-12 * V(int_ref, vss);
        I(comp_ref, vss) <+ 1e-12 * V(comp_ref, vss);
        I(tm, vss) <+ 1e-12 * V(tm, vss);
        I(por, vss) <+ 1e-12 * V(por, vss);

        // ramp as a share of the swing, reset while the pulse or por is high
        // The last term floors the ramp at -0.6, where the OTA would saturate with no input.
        reset = 1 - (1 - step((pulsed - 0.2) / 0.6)) * (1 - clear);
        I(ramp) <+ cdv * ddt(ramp_level) - (selected + leakage) + reset * cdv * ramp_level / settling
                   + g * 0.5 * (sqrt((ramp_level + 0.6) * (ramp_level + 0.6) + 1e-12) - (ramp_level + 0.6));

        // comparator, its threshold lowered by the hysteresis once tripped
        // A spread of a quarter of the hysteresis keeps the loop gain near 2, which trips cleanly
        // without steps of picoseconds.
        I(trip) <+ g * settling * ddt(tripped)
                   + g * (tripped - (1 - clear) * high(ramp_level - 1 + hysteresis * tripped, hysteresis / 4));

        // one-shot as a latch set by the trip and cleared once its timer has run for td
        expired = high(time_share - 1, 0.005);
        I(pulse) <+ g * settling * ddt(pulsed)
                    + g * (pulsed - (1 - clear) * high(tripped + pulsed - 2 * expired - 0.5, 0.15));
        I(elapsed) <+ g * td * ddt(time_share)
                      - g * (step((pulsed - 0.5) / 0.3) - step((0.2 - pulsed) / 0.1) * time_share * td / settling);

        // divide by two, the master open while the pulse is low and the slave while it is high
        I(master) <+ g * settling * ddt(master_level) + g * step((0.3 - pulsed) / 0.2) * (master_level - (1 - half_level));
        I(half) <+ g * settling * ddt(half_level) + g * step((pulsed - 0.7) / 0.2) * (half_level - master_level)
                   + g * clear * half_level;

        // output, in test mode the first width of the pulse
        shown = pulsed * step((width / td - time_share) / 0.02 + 0.5);
        I(fout, vss) <+ (V(fout, vss) - supply * (test * shown + (1 - test) * half_level)) / rout;
    end
endmodule
