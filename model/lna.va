// altband-cascode-lna as a behavioural two-port, fitted by measure/fitmodel.tcl

`include "constants.vams"
`include "disciplines.vams"

module lna_va(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical port_in, core_in, lag_in, core_out, lag_out;
    electrical high1, high2, pole1, pole2, noise_shared;

    parameter real c_series_in = 15p from (0:inf);
    parameter real g_in = 4m from [0:inf);
    parameter real g_in_rolloff = 20m;
    parameter real f_in_rolloff = 3G from (0:inf);
    parameter real c_in = 0.5p from [0:inf);

    parameter real c_series_out = 15p from (0:inf);
    parameter real g_out = 20m from [0:inf);
    parameter real g_out_rolloff = 0;
    parameter real f_out_rolloff = 10G from (0:inf);
    parameter real c_out = 0.3p from [0:inf);

    parameter real g_reverse = 0;
    parameter real c_reverse = 0;

    parameter real y_forward = -0.3;
    parameter real f_highpass = 250M from (0:inf);
    parameter real f_pole1 = 4G from (0:inf);
    parameter real f_pole2 = 10G from (0:inf);
    parameter real v_limit = 0.1 from (0:inf);

    parameter real noise_v = 0 from [0:inf);
    parameter real noise_i = 0 from [0:inf);
    parameter real noise_corr = 0 from [-1:1];

    real control, high;

    analog begin
        // equivalent input noise
        I(noise_shared, vss) <+ V(noise_shared, vss);
        I(noise_shared, vss) <+ white_noise(1.0, "shared");
        V(port_in, rfin) <+ noise_v * V(noise_shared, vss);
        I(vss, port_in) <+ noise_corr * noise_i * V(noise_shared, vss);
        I(vss, port_in) <+ white_noise(noise_i * noise_i * (1.0 - noise_corr * noise_corr), "current");

        // input admittance
        I(port_in, core_in) <+ c_series_in * ddt(V(port_in, core_in));
        I(core_in, vss) <+ g_in * V(core_in, vss) + c_in * ddt(V(core_in, vss));
        I(lag_in, vss) <+ V(lag_in, vss) - V(core_in, vss) + ddt(V(lag_in, vss)) / (`M_TWO_PI * f_in_rolloff);
        I(core_in, vss) <+ g_in_rolloff * V(lag_in, vss);

        // output admittance
        I(rfout, core_out) <+ c_series_out * ddt(V(rfout, core_out));
        I(core_out, vss) <+ g_out * V(core_out, vss) + c_out * ddt(V(core_out, vss));
        I(lag_out, vss) <+ V(lag_out, vss) - V(core_out, vss) + ddt(V(lag_out, vss)) / (`M_TWO_PI * f_out_rolloff);
        I(core_out, vss) <+ g_out_rolloff * V(lag_out, vss);

        // reverse feedthrough
        I(port_in, vss) <+ g_reverse * V(rfout, vss) + c_reverse * ddt(V(rfout, vss));

        // compression ahead of the band's poles
        control = v_limit * tanh(V(port_in, vss) / v_limit);

        // coupling high-pass, second order
        I(high1, vss) <+ V(high1, vss) - control + ddt(V(high1, vss)) / (`M_TWO_PI * f_highpass);
        high = control - V(high1, vss);
        I(high2, vss) <+ V(high2, vss) - high + ddt(V(high2, vss)) / (`M_TWO_PI * f_highpass);
        high = high - V(high2, vss);

        // low-pass pair above the band
        I(pole1, vss) <+ V(pole1, vss) - high + ddt(V(pole1, vss)) / (`M_TWO_PI * f_pole1);
        I(pole2, vss) <+ V(pole2, vss) - V(pole1, vss) + ddt(V(pole2, vss)) / (`M_TWO_PI * f_pole2);

        // forward transadmittance
        I(rfout, vss) <+ y_forward * V(pole2, vss);
    end
endmodule
