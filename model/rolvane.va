// Rolvane current model: eight 5 uA sinks and four sources set by a five-bit trim code

`include "constants.vams"
`include "disciplines.vams"

module rolvane(OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, OUT8, T0, T1, T2, T3, T4, VDD, VSS,
               SRC1, SRC2, SRC3, SRC4, RANGE);
    inout OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, OUT8;
    input T0, T1, T2, T3, T4;
    inout VDD, VSS;
    inout SRC1, SRC2, SRC3, SRC4;
    input RANGE;
    electrical OUT1, OUT2, OUT3, OUT4, OUT5, OUT6, OUT7, OUT8;
    electrical T0, T1, T2, T3, T4, VDD, VSS;
    electrical SRC1, SRC2, SRC3, SRC4, RANGE;
    electrical shared;

    // Defaults written by python3 -m rolvane.model defaults from the fit, the
    // noise bench and the noise at codes 0, 15 and 31 of make model-defaults
    // (signoff sim doc/plots/curves.toml model noise noise_codes --corner tt)
    // on commit 7f4237b.

    // trim resistor units
    parameter real r_unit = 1249.79 from (0:inf);
    parameter real r_fixed = 15622.3 from (0:inf);
    parameter real r_on = 5.47499 from (0:inf);

    // current against trim, temperature and supply
    parameter real i16 = 5.06994e-06 from (0:inf);
    parameter real alpha = 1.73308;
    parameter real beta = -0.192925;
    parameter real a1 = 0.0037026;
    parameter real g = -0.00154122;
    parameter real a2 = -7.46559e-06;
    parameter real s = 0.00301364;

    // output voltage
    parameter real lambda = 0.000258276;
    parameter real v_knee = 0.109155 from (0:inf);
    parameter real knee_order = 1.10351 from [1:inf);

    // sourcing outputs, against the core current and the headroom VDD - V(SRCk)
    parameter real src_ratio = 0.986631 from (0:inf);
    parameter real src_slope = 0.0192096;
    parameter real src_tc = -0.000150142;
    parameter real src_lambda = 0.000685126;
    parameter real src_v_knee = 0.169358 from (0:inf);
    parameter real src_knee_order = 1.7439 from [1:inf);

    // supply current of the internal branches
    parameter real idd = 4.69134e-05 from [0:inf);

    // noise at each output, at a core current of i_noise
    parameter real shared_white = 1.65703e-24 from [0:inf);
    parameter real shared_flicker = 1.00873e-21 from [0:inf);
    parameter real own_white = 2.32882e-25 from [0:inf);
    parameter real own_flicker = 8.14098e-22 from [0:inf);
    parameter real i_noise = 4.9311e-06 from (0:inf);

    // noise at each sourcing output in the 5 uA range: the shared source's
    // amplitude times src_shared, and an own source at i_noise
    parameter real src_shared = 0.762572 from [0:inf);
    parameter real src_own_white = 4.50293e-25 from [0:inf);
    parameter real src_own_flicker = 1.45452e-23 from [0:inf);
    parameter real src_own_white_exponent = 0.133154;
    parameter real src_own_flicker_exponent = 0.680281;

    // Each density's amplitude goes as (i_core / i_noise)^exponent, so an
    // exponent of 1 holds that source's relative noise.
    parameter real shared_white_exponent = 0.220363;
    parameter real shared_flicker_exponent = 1.02032;
    parameter real own_white_exponent = -0.468437;
    parameter real own_flicker_exponent = 0.902666;

    // The pins are read with a 20 mV wide tanh, steep enough for a static
    // pin and smooth for the solver.
    localparam real v_pin = 0.02;

    // RANGE high leaves two legs of ten on in each sourcing output.
    localparam real range_legs = 0.2;

    real vdd_half, b0, b1, b2, b3, b4, b_range, legs;
    real seg4, seg3, seg2, seg1, seg0, r_code, r_16, x, dt, i_core, i_source, noise_ratio;
    real shared_white_now, shared_flicker_now, own_white_now, own_flicker_now;
    real src_white_now, src_flicker_now;

    analog function real closed;
        input segment, switch, bit;
        real segment, switch, bit;
        closed = segment * (1 - bit) + bit * segment * switch / (segment + switch);
    endfunction

    // The curved form has an infinite slope in the solver's derivative at
    // 0 V, so the first millivolts use its tangent, which it meets to 1e-6.
    analog function real knee;
        input v, v_knee, order;
        real v, v_knee, order, u;
        begin
            u = v / v_knee;
            if (u < 1e-3)
                knee = u;
            else
                knee = pow(tanh(pow(u, order)), 1 / order);
        end
    endfunction

    // The ceiling of a sourcing output against its headroom, with the same
    // tangent below a thousandth of v_knee.
    analog function real ceiling;
        input v, v_knee, order;
        real v, v_knee, order, u;
        begin
            u = v / v_knee;
            if (u < 1e-3)
                ceiling = u;
            else
                ceiling = pow(1 - exp(-pow(u, order)), 1 / order);
        end
    endfunction

    analog begin
        // trim code from the pins
        vdd_half = 0.5 * V(VDD, VSS);
        b0 = 0.5 * (1 + tanh((V(T0, VSS) - vdd_half) / v_pin));
        b1 = 0.5 * (1 + tanh((V(T1, VSS) - vdd_half) / v_pin));
        b2 = 0.5 * (1 + tanh((V(T2, VSS) - vdd_half) / v_pin));
        b3 = 0.5 * (1 + tanh((V(T3, VSS) - vdd_half) / v_pin));
        b4 = 0.5 * (1 + tanh((V(T4, VSS) - vdd_half) / v_pin));
        b_range = 0.5 * (1 + tanh((V(RANGE, VSS) - vdd_half) / v_pin));
        legs = 1 - (1 - range_legs) * b_range;

        // segment table as designed
        seg4 = 4 * r_unit;
        seg3 = 2 * r_unit;
        seg2 = r_unit;
        seg1 = r_unit / 2;
        seg0 = r_unit / 4;
        r_code = r_fixed + closed(seg4, r_on, b4) + closed(seg3, r_on, b3) + closed(seg2, r_on, b2)
                 + closed(seg1, r_on, b1) + closed(seg0, r_on, b0);
        r_16 = r_fixed + closed(seg4, r_on, 1) + seg3 + seg2 + seg1 + seg0;
        x = ln(r_code / r_16);

        // core current
        dt = $temperature - `P_CELSIUS0 - 27;
        i_core = i16 * exp(-alpha * x - beta * x * x + (a1 + g * x) * dt + a2 * dt * dt)
                 * (1 + s * (V(VDD, VSS) - 1.8));

        // outputs
        I(OUT1, VSS) <+ i_core * (1 + lambda * (V(OUT1, VSS) - 0.6)) * knee(V(OUT1, VSS), v_knee, knee_order);
        I(OUT2, VSS) <+ i_core * (1 + lambda * (V(OUT2, VSS) - 0.6)) * knee(V(OUT2, VSS), v_knee, knee_order);
        I(OUT3, VSS) <+ i_core * (1 + lambda * (V(OUT3, VSS) - 0.6)) * knee(V(OUT3, VSS), v_knee, knee_order);
        I(OUT4, VSS) <+ i_core * (1 + lambda * (V(OUT4, VSS) - 0.6)) * knee(V(OUT4, VSS), v_knee, knee_order);
        I(OUT5, VSS) <+ i_core * (1 + lambda * (V(OUT5, VSS) - 0.6)) * knee(V(OUT5, VSS), v_knee, knee_order);
        I(OUT6, VSS) <+ i_core * (1 + lambda * (V(OUT6, VSS) - 0.6)) * knee(V(OUT6, VSS), v_knee, knee_order);
        I(OUT7, VSS) <+ i_core * (1 + lambda * (V(OUT7, VSS) - 0.6)) * knee(V(OUT7, VSS), v_knee, knee_order);
        I(OUT8, VSS) <+ i_core * (1 + lambda * (V(OUT8, VSS) - 0.6)) * knee(V(OUT8, VSS), v_knee, knee_order);

        // sourcing outputs
        i_source = src_ratio * i_core * exp(src_slope * x + src_tc * dt) * legs;
        I(VDD, SRC1) <+ i_source * (1 + src_lambda * (V(VDD, SRC1) - 1.0)) * ceiling(V(VDD, SRC1), src_v_knee, src_knee_order);
        I(VDD, SRC2) <+ i_source * (1 + src_lambda * (V(VDD, SRC2) - 1.0)) * ceiling(V(VDD, SRC2), src_v_knee, src_knee_order);
        I(VDD, SRC3) <+ i_source * (1 + src_lambda * (V(VDD, SRC3) - 1.0)) * ceiling(V(VDD, SRC3), src_v_knee, src_knee_order);
        I(VDD, SRC4) <+ i_source * (1 + src_lambda * (V(VDD, SRC4) - 1.0)) * ceiling(V(VDD, SRC4), src_v_knee, src_knee_order);

        // internal branches, with the source cell's 2.5 uA feed
        I(VDD, VSS) <+ idd * i_core / i16;

        // noise densities at this core current
        noise_ratio = ln(i_core / i_noise);
        shared_white_now = shared_white * exp(2 * shared_white_exponent * noise_ratio);
        shared_flicker_now = shared_flicker * exp(2 * shared_flicker_exponent * noise_ratio);
        own_white_now = own_white * exp(2 * own_white_exponent * noise_ratio);
        own_flicker_now = own_flicker * exp(2 * own_flicker_exponent * noise_ratio);
        src_white_now = src_own_white * exp(2 * src_own_white_exponent * noise_ratio);
        src_flicker_now = src_own_flicker * exp(2 * src_own_flicker_exponent * noise_ratio);

        // shared noise
        // A noise current into 1 Ohm gives a voltage that every output adds
        // to its current at 1 A/V, so the eight outputs are fully correlated.
        I(shared, VSS) <+ V(shared, VSS);
        I(shared, VSS) <+ white_noise(shared_white_now, "shared");
        I(shared, VSS) <+ flicker_noise(shared_flicker_now, 1, "shared");
        I(OUT1, VSS) <+ V(shared, VSS);
        I(OUT2, VSS) <+ V(shared, VSS);
        I(OUT3, VSS) <+ V(shared, VSS);
        I(OUT4, VSS) <+ V(shared, VSS);
        I(OUT5, VSS) <+ V(shared, VSS);
        I(OUT6, VSS) <+ V(shared, VSS);
        I(OUT7, VSS) <+ V(shared, VSS);
        I(OUT8, VSS) <+ V(shared, VSS);
        I(VDD, SRC1) <+ src_shared * legs * V(shared, VSS);
        I(VDD, SRC2) <+ src_shared * legs * V(shared, VSS);
        I(VDD, SRC3) <+ src_shared * legs * V(shared, VSS);
        I(VDD, SRC4) <+ src_shared * legs * V(shared, VSS);

        // own noise of each output
        I(OUT1, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");
        I(OUT2, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");
        I(OUT3, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");
        I(OUT4, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");
        I(OUT5, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");
        I(OUT6, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");
        I(OUT7, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");
        I(OUT8, VSS) <+ white_noise(own_white_now, "own") + flicker_noise(own_flicker_now, 1, "own");

        // own noise of each sourcing output
        // Its power goes with the number of legs on, while the shared part
        // follows the current.
        I(VDD, SRC1) <+ white_noise(legs * src_white_now, "src_own") + flicker_noise(legs * src_flicker_now, 1, "src_own");
        I(VDD, SRC2) <+ white_noise(legs * src_white_now, "src_own") + flicker_noise(legs * src_flicker_now, 1, "src_own");
        I(VDD, SRC3) <+ white_noise(legs * src_white_now, "src_own") + flicker_noise(legs * src_flicker_now, 1, "src_own");
        I(VDD, SRC4) <+ white_noise(legs * src_white_now, "src_own") + flicker_noise(legs * src_flicker_now, 1, "src_own");
    end
endmodule
