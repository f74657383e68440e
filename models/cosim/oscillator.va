// Behavioural LC oscillator of the cosimulated loop, its phase run already divided
`include "disciplines.vams"
`include "constants.vams"

module mazik_oscillator(out, vctrl, band0, band1, band2, band3, en, vdd, vss);
    inout out, vctrl, band0, band1, band2, band3, en, vdd, vss;
    electrical out, vctrl, band0, band1, band2, band3, en, vdd, vss;
    electrical phase, drive;

    parameter real f0 = 2.6e9 from (0:inf);
    parameter real bank0 = 0.02;
    parameter real bank1 = 0.04;
    parameter real bank2 = 0.08;
    parameter real bank3 = 0.16;
    parameter real var_span = 0.05;
    parameter real var_centre = 0.9;
    parameter real var_width = 0.3 from (0:inf);
    parameter real exponent = 0.5 from (0:inf);
    parameter real vctrl_cap = 0.4e-12 from [0:inf);
    parameter real division = 8 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real edge_time = 20e-12 from (0:inf);
    parameter real threshold_width = 0.02 from (0:inf);

    real supply, bits, tuning, frequency, on, started;

    analog begin
        // Bank bits and varactor as relative capacitances
        supply = V(vdd, vss);
        bits = bank0 * 0.5 * (1 + tanh((V(band0, vss) - supply / 2) / threshold_width))
             + bank1 * 0.5 * (1 + tanh((V(band1, vss) - supply / 2) / threshold_width))
             + bank2 * 0.5 * (1 + tanh((V(band2, vss) - supply / 2) / threshold_width))
             + bank3 * 0.5 * (1 + tanh((V(band3, vss) - supply / 2) / threshold_width));
        tuning = var_span * tanh((V(vctrl, vss) - var_centre) / var_width);
        frequency = f0 * pow(1 + bits + tuning, -exponent);
        on = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / threshold_width));
        started = ($abstime > 0) ? 1 : 0;

        // Divided phase in cycles on a 1 nF node. It is integrated here rather than with idtmod, which
        // OpenVAF compiles but gets wrong, and the 1 pS leak only defines the operating point.
        I(phase, vss) <+ ddt(1e-9 * V(phase, vss)) - 1e-9 * started * on * frequency / division + 1e-12 * V(phase, vss);
        // Smooth square output behind a 20 ps RC, whose charge keeps the time steps short at each edge
        V(drive, vss) <+ supply * 0.5 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase, vss))));
        I(drive, out) <+ V(drive, out) / 1e3;
        I(out, vss) <+ ddt(edge_time / 1e3 * V(out, vss));
        // Varactor gates seen from vctrl
        I(vctrl, vss) <+ ddt(vctrl_cap * V(vctrl, vss));
    end
endmodule
