`include "disciplines.vams"

module converter_model(vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout);
    inout vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout;
    electrical vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout;
    electrical ramp, trip, pulse, elapsed, master, half;

    // Every parameter comes from the model bench's block runs. The defaults lie outside the
    // ranges or are refused below, so an instance that leaves one out does not run.
    parameter real cdv = 0 from (0:inf);
    parameter real swing = 0 from (0:inf);
    parameter real td = 0 from (0:inf);
    parameter real delay_fast = 0 from (0:inf);
    parameter real delay_slow = 0 from (0:inf);
    parameter real excess_5n = 0;
    parameter real excess_20n = 0;
    parameter real excess_200n = 0;
    parameter real excess_2u = 0;
    parameter real switch_draw = 0;
    parameter real width = 0 from (0:inf);
    parameter real vpin = 0;
    parameter real rpin = 0 from (0:inf);
    parameter real hysteresis = 0 from (0:0.1);

    // model constants: bias pin load, output drive and the states' time constant
    localparam real rbias = 300e3;
    localparam real rout = 1e3;
    localparam real settling = 0.2e-9;

    real g, supply, test, clear, selected, reset, expired, shown;
    real level, mirror, excess, slope, dead, share;
    real ramp_level, tripped, pulsed, time_share, master_level, half_level;

    // power law through (x0, y0) and (x1, y1) on x = log I, held at y0 below x0
    // Where y0 and y1 differ in sign no power law passes through both, and the line is straight.
    analog function real segment;
        input x, x0, x1, y0, y1;
        real x, x0, x1, y0, y1, fraction;
        begin
            fraction = max(x - x0, 0) / (x1 - x0);
            if (y0 * y1 > 0)
                segment = y0 * pow(y1 / y0, fraction);
            else
                segment = y0 + (y1 - y0) * fraction;
        end
    endfunction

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
        if (!($param_given(cdv) && $param_given(swing) && $param_given(td) && $param_given(delay_fast)
              && $param_given(delay_slow) && $param_given(excess_5n) && $param_given(excess_20n)
              && $param_given(excess_200n) && $param_given(excess_2u) && $param_given(switch_draw)
              && $param_given(width) && $param_given(vpin) && $param_given(rpin) && $param_given(hysteresis)))
            $fatal(1, "converter_model: every parameter must be given, from the model bench");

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

        // excess, the open switch's draw plus the mirror's part between the four block points
        level = log(max(selected, 1e-12));
        if (level < log(20e-9))
            mirror = segment(level, log(5e-9), log(20e-9), excess_5n - switch_draw, excess_20n - switch_draw);
        else if (level < log(200e-9))
            mirror = segment(level, log(20e-9), log(200e-9), excess_20n - switch_draw, excess_200n - switch_draw);
        else if (level < log(2e-6))
            mirror = segment(level, log(200e-9), log(2e-6), excess_200n - switch_draw, excess_2u - switch_draw);
        else
            mirror = excess_2u - switch_draw;
        excess = switch_draw + mirror;

        // comparator delay as a power of the ramp's slope through its values at 1 and 0.1 V/us
        slope = max(swing * (selected + excess) / cdv, 1e3);
        dead = td + delay_fast * pow(slope / 1e6, -log(delay_slow / delay_fast) / log(10));

        // ramp as a share of the swing, reset while the pulse or por is high
        // The last term floors the ramp at -0.6, where the OTA would saturate with no input.
        share = hysteresis / swing;
        reset = 1 - (1 - step((pulsed - 0.2) / 0.6)) * (1 - clear);
        I(ramp) <+ cdv * ddt(ramp_level) - (selected + excess) + reset * cdv * ramp_level / settling
                   + g * 0.5 * (sqrt((ramp_level + 0.6) * (ramp_level + 0.6) + 1e-12) - (ramp_level + 0.6));

        // comparator, its threshold lowered by the hysteresis once tripped
        // A spread of a quarter of the hysteresis keeps the loop gain near 2, which trips cleanly
        // without steps of picoseconds.
        I(trip) <+ g * settling * ddt(tripped)
                   + g * (tripped - (1 - clear) * high(ramp_level - 1 + share * tripped, share / 4));

        // one-shot as a latch set by the trip and cleared once its timer has run for td
        expired = high(time_share - 1, 0.005);
        I(pulse) <+ g * settling * ddt(pulsed)
                    + g * (pulsed - (1 - clear) * high(tripped + pulsed - 2 * expired - 0.5, 0.15));
        I(elapsed) <+ g * dead * ddt(time_share)
                      - g * (step((pulsed - 0.5) / 0.3) - step((0.2 - pulsed) / 0.1) * time_share * dead / settling);

        // divide by two, the master open while the pulse is low and the slave while it is high
        I(master) <+ g * settling * ddt(master_level) + g * step((0.3 - pulsed) / 0.2) * (master_level - (1 - half_level));
        I(half) <+ g * settling * ddt(half_level) + g * step((pulsed - 0.7) / 0.2) * (half_level - master_level)
                   + g * clear * half_level;

        // Trapezoidal steps much longer than settling make the stiff states ring on, and a step
        // across the trip misplaces it. The step is held to an eighth of the dead time from the
        // trip until the timer is clear, which damps the ringing within the pulse, and before that
        // to the time left to the trip. The period then holds within 0.1% at 2 uA with ngspice's
        // default tolerances and a 100 ns step.
        if (tripped > 0.01 || pulsed > 0.01 || abs(time_share) > 0.01)
            $bound_step(dead / 8);
        else if (selected + excess > 0)
            $bound_step(max((1 - ramp_level) * cdv / (selected + excess), dead / 8));

        // output, in test mode the first width of the pulse
        shown = pulsed * step((width / dead - time_share) / 0.02 + 0.5);
        I(fout, vss) <+ (V(fout, vss) - supply * (test * shown + (1 - test) * half_level)) / rout;
    end
endmodule
