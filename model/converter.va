`include "disciplines.vams"

module converter_model(vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout);
    inout vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout;
    electrical vdd, vss, iin, itest, tm, int_ref, comp_ref, ibias, por, fout;
    electrical ramp, trip, pulse, elapsed, master, half;

    // charge of one ramp referred to the input pin, dead time per ramp, and leakage drawn from
    // the summing node, positive in the direction of the input current
    parameter real cdv = 1.0e-12 from (0:inf);
    parameter real td = 30e-9 from (0:inf);
    parameter real leakage = 0;

    // input pins sink their current at about the level of the mirror input
    parameter real vpin = 0.35;
    parameter real rpin = 1e3 from (0:inf);
    parameter real rbias = 300e3 from (0:inf);

    // comparator hysteresis as a share of the ramp's swing
    parameter real hysteresis = 1e-3 from (0:1);
    parameter real settling = 0.2e-9 from (0:inf);
    parameter real rout = 1e3 from (0:inf);

    // the states below are levels from 0 to 1 on nodes of 1 mS, so their currents stay far above abstol
    real g, level, sharp, swing;
    real supply, pin, test_pin, enable, reset, set, clear, expired, width;
    real u, c, p, w, m, q, y, slope;

    analog function real high;
        input x, spread;
        real x, spread;
        high = 0.5 * (1 + tanh(x / spread));
    endfunction

    // smoothstep from 0 to 1 as x goes from 0 to 1, exactly flat outside, so that closed gates leak nothing
    analog function real step;
        input x;
        real x, y;
        begin
            y = min(max(x, 0), 1);
            step = y * y * (3 - 2 * y);
        end
    endfunction

    analog begin
        g = 1e-3;
        level = 0.05;
        sharp = hysteresis / 4;
        supply = V(vdd, vss);

        u = V(ramp);
        c = V(trip);
        p = V(pulse);
        w = V(elapsed);
        m = V(master);
        q = V(half);

        // logic inputs
        enable = step((V(tm, vss) / max(supply, 0.1) - 0.3) / 0.4);
        clear = step((V(por, vss) / max(supply, 0.1) - 0.3) / 0.4);

        // input pins and the selected current
        pin = (V(iin, vss) - vpin) / rpin;
        test_pin = (V(itest, vss) - vpin) / rpin;
        I(iin, vss) <+ pin;
        I(itest, vss) <+ test_pin;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
        I(int_ref, vss) <+ 1e-12 * V(int_ref, vss);
        I(comp_ref, vss) <+ 1e-12 * V(comp_ref, vss);
        I(tm, vss) <+ 1e-12 * V(tm, vss);
        I(por, vss) <+ 1e-12 * V(por, vss);

        // ramp, reset while the pulse or por is high, floored where the OTA would saturate
        reset = step((p - 0.2) / 0.6) + clear - step((p - 0.2) / 0.6) * clear;
        I(ramp) <+ cdv * ddt(u) - ((1 - enable) * pin + enable * test_pin + leakage)
                   + reset * cdv * u / settling + g * 0.5 * (sqrt((u + 0.6) * (u + 0.6) + 1e-12) - (u + 0.6));

        // comparator, its threshold lowered by the hysteresis once tripped
        I(trip) <+ g * settling * ddt(c) + g * (c - (1 - clear) * high(u - 1 + hysteresis * c, sharp));

        // one-shot, set by the trip and cleared when its elapsed has run for the pulse width
        width = td;
        expired = high(w - 1, 0.005);
        set = c;
        I(pulse) <+ g * settling * ddt(p) + g * (p - (1 - clear) * high(set + p - 2 * expired - 0.5, 0.15));
        I(elapsed) <+ g * width * ddt(w) - g * (step((p - 0.5) / 0.3) - step((0.2 - p) / 0.1) * w * width / settling);

        // divide by two, the master open while the pulse is low and the slave while it is high
        I(master) <+ g * settling * ddt(m) + g * step((0.3 - p) / 0.2) * (m - (1 - q));
        I(half) <+ g * settling * ddt(q) + g * step((p - 0.7) / 0.2) * (q - m) + g * clear * q;

        // output, the pulse itself in test_pin mode
        y = enable * p + (1 - enable) * q;
        I(fout, vss) <+ (V(fout, vss) - supply * y) / rout;
    end
endmodule
