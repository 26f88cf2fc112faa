`include "disciplines.vams"
`include "constants.vams"

module slitank(outp, outn, vtune, rng, b0, b1, b2, b3, b4, t0, t1, t2, t3);
    output outp, outn;
    input vtune, rng, b0, b1, b2, b3, b4, t0, t1, t2, t3;
    electrical outp, outn, vtune, rng, b0, b1, b2, b3, b4, t0, t1, t2, t3;
    electrical phase;

    // supply and coil
    parameter real vdd = 1.8;
    parameter real l = 2e-9;
    parameter real rs = 1.0;

    // fixed, range and bank capacitance
    parameter real c0 = 1.4e-12;
    parameter real c0_slope = 0.0;
    parameter real cr = 0.5e-12;
    parameter real cb0 = 20e-15;
    parameter real cb1 = 40e-15;
    parameter real cb2 = 80e-15;
    parameter real cb3 = 160e-15;
    parameter real cb4 = 320e-15;

    // varactor
    parameter real cv_min = 0.2e-12;
    parameter real cv_span = 0.2e-12;
    parameter real v0 = 0.9;
    parameter real vs = 0.3;
    parameter real cv_min_slope = 0.0;
    parameter real cv_span_slope = 0.0;
    parameter real v0_slope = 0.0;
    parameter real vs_slope = 0.0;

    // swing per tail code
    parameter real aref = 0.5;
    parameter real amp1 = 0.04;
    parameter real amp2 = 0.08;
    parameter real amp3 = 0.12;
    parameter real amp4 = 0.16;
    parameter real amp5 = 0.2;
    parameter real amp6 = 0.24;
    parameter real amp7 = 0.28;
    parameter real amp8 = 0.32;
    parameter real amp9 = 0.36;
    parameter real amp10 = 0.4;
    parameter real amp11 = 0.44;
    parameter real amp12 = 0.48;
    parameter real amp13 = 0.52;
    parameter real amp14 = 0.56;
    parameter real amp15 = 0.6;

    // phase node in cycles, its current scaled near 1 A
    // the node has no useful dc solution, so a transient must start with uic.
    // gphase only keeps the matrix regular and shifts the phase by less than
    // 1e-9 cycle in a microsecond.
    localparam real cphase = 1e-9;
    localparam real gphase = 1e-18;

    // a swing far from aref can take the linear width below zero
    localparam real width_floor = 1e-3;

    real threshold, tail, bank, range, amplitude, x;
    real width, cv, c, damping, f, swing;

    analog begin
        // code pins
        threshold = vdd / 2;
        range = V(rng) > threshold;
        bank = (V(b0) > threshold) * cb0 + (V(b1) > threshold) * cb1
            + (V(b2) > threshold) * cb2 + (V(b3) > threshold) * cb3
            + (V(b4) > threshold) * cb4;
        tail = (V(t0) > threshold) + 2 * (V(t1) > threshold)
            + 4 * (V(t2) > threshold) + 8 * (V(t3) > threshold);

        // swing of the tail code
        case (tail)
            1: amplitude = amp1;
            2: amplitude = amp2;
            3: amplitude = amp3;
            4: amplitude = amp4;
            5: amplitude = amp5;
            6: amplitude = amp6;
            7: amplitude = amp7;
            8: amplitude = amp8;
            9: amplitude = amp9;
            10: amplitude = amp10;
            11: amplitude = amp11;
            12: amplitude = amp12;
            13: amplitude = amp13;
            14: amplitude = amp14;
            15: amplitude = amp15;
            default: amplitude = 0;
        endcase
        x = amplitude - aref;

        // tank capacitance
        width = max(vs + vs_slope * x, width_floor);
        cv = (cv_min + cv_min_slope * x) + (cv_span + cv_span_slope * x) / 2
            * (1 - tanh((V(vtune) - (v0 + v0_slope * x)) / width));
        c = c0 + c0_slope * x + range * cr + bank + cv;

        // damped resonance, none where the loss wins
        damping = (rs / l) * (rs / l);
        if (amplitude > 0 && c > 0 && 1 / (l * c) > damping) begin
            f = sqrt(1 / (l * c) - damping) / (2 * `M_PI);
            swing = amplitude;
        end else begin
            f = 0;
            swing = 0;
        end

        // phase in cycles
        I(phase) <+ cphase * ddt(V(phase)) + gphase * V(phase) - cphase * f;

        // outputs
        V(outp) <+ vdd + swing * cos(2 * `M_PI * V(phase));
        V(outn) <+ vdd - swing * cos(2 * `M_PI * V(phase));
    end
endmodule
