// altband-cascode-lna as a behavioural two-port in high gain and in bypass, fitted by measure/write_model_card.tcl

`include "constants.vams"
`include "disciplines.vams"

module lna_va(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical port_in, core_in, lag_in, core_out, lag_out;
    electrical high1, high2, pole1, pole2, noise_shared;
    electrical bypass_in, bypass_out;

    // mode
    // An instance parameter, so that one card serves both modes (Ndut in out 0 lna_fit bypass=1).
    // The model has no supply, bias or logic, so the control pins would have nothing to drive.
    (* desc="gain step: 0 high gain, 1 bypass", type="instance" *)
    parameter integer bypass = 0 from [0:1];

    // high gain: input port
    (* desc="input coupling capacitance", units="F" *)
    parameter real c_series_in = 15p from (0:inf);
    (* desc="input shunt conductance", units="S" *)
    parameter real g_in = 4m from [0:inf);
    (* desc="part of the input conductance that rolls off", units="S" *)
    parameter real g_in_rolloff = 20m from (-inf:inf);
    (* desc="roll-off frequency of the input conductance", units="Hz" *)
    parameter real f_in_rolloff = 3G from (0:inf);
    (* desc="input shunt capacitance", units="F" *)
    parameter real c_in = 0.5p from [0:inf);

    // high gain: output port
    (* desc="output coupling capacitance", units="F" *)
    parameter real c_series_out = 15p from (0:inf);
    (* desc="output shunt conductance", units="S" *)
    parameter real g_out = 20m from [0:inf);
    (* desc="part of the output conductance that rolls off", units="S" *)
    parameter real g_out_rolloff = 0 from (-inf:inf);
    (* desc="roll-off frequency of the output conductance", units="Hz" *)
    parameter real f_out_rolloff = 10G from (0:inf);
    (* desc="output shunt capacitance", units="F" *)
    parameter real c_out = 0.3p from [0:inf);

    // high gain: transfer
    (* desc="reverse feedthrough conductance", units="S" *)
    parameter real g_reverse = 0 from (-inf:inf);
    (* desc="reverse feedthrough capacitance", units="F" *)
    parameter real c_reverse = 0 from (-inf:inf);
    (* desc="forward transadmittance in the band", units="S" *)
    parameter real y_forward = -0.3 from (-inf:inf);
    (* desc="double high-pass corner of the forward path", units="Hz" *)
    parameter real f_highpass = 250M from (0:inf);
    (* desc="first pole above the band", units="Hz" *)
    parameter real f_pole1 = 4G from (0:inf);
    (* desc="second pole above the band", units="Hz" *)
    parameter real f_pole2 = 10G from (0:inf);
    (* desc="limit of the forward path's controlling voltage", units="V" *)
    parameter real v_limit = 0.1 from (0:inf);

    // high gain: equivalent input noise
    (* desc="input noise voltage density", units="V/sqrt(Hz)" *)
    parameter real noise_v = 0 from [0:inf);
    (* desc="input noise current density", units="A/sqrt(Hz)" *)
    parameter real noise_i = 0 from [0:inf);
    (* desc="correlation of the input noise voltage and current" *)
    parameter real noise_corr = 0 from [-1:1];

    // bypass: pi network
    (* desc="series resistance from rfin to rfout in bypass", units="Ohm" *)
    parameter real bypass_r_series = 37 from (0:inf);
    (* desc="shunt conductance at rfin in bypass", units="S" *)
    parameter real bypass_g_in = 2.6m from [0:inf);
    (* desc="shunt capacitance at rfin in bypass", units="F" *)
    parameter real bypass_c_in = 0.6p from [0:inf);
    (* desc="capacitance of the series R-C branch at rfin in bypass", units="F" *)
    parameter real bypass_c_in_branch = 0.45p from [0:inf);
    (* desc="resistance of the series R-C branch at rfin in bypass", units="Ohm" *)
    parameter real bypass_r_in_branch = 700 from (0:inf);
    (* desc="shunt conductance at rfout in bypass", units="S" *)
    parameter real bypass_g_out = 0.9m from [0:inf);
    (* desc="shunt capacitance at rfout in bypass", units="F" *)
    parameter real bypass_c_out = 0.56p from [0:inf);
    (* desc="capacitance of the series R-C branch at rfout in bypass", units="F" *)
    parameter real bypass_c_out_branch = 0.26p from [0:inf);
    (* desc="resistance of the series R-C branch at rfout in bypass", units="Ohm" *)
    parameter real bypass_r_out_branch = 140 from (0:inf);

    real amplifier, thermal, control, high;

    analog begin
        // Each network's port currents are scaled by its mode, so the idle one stays in the
        // matrix with its internal nodes defined and draws nothing from the pins.
        amplifier = 1 - bypass;
        thermal = 4 * `P_K * $temperature;

        // equivalent input noise
        I(noise_shared, vss) <+ V(noise_shared, vss);
        I(noise_shared, vss) <+ white_noise(1.0, "shared");
        V(port_in, rfin) <+ amplifier * noise_v * V(noise_shared, vss);
        I(vss, port_in) <+ amplifier * noise_corr * noise_i * V(noise_shared, vss);
        I(vss, port_in) <+ white_noise(amplifier * noise_i * noise_i * (1.0 - noise_corr * noise_corr), "current");

        // input admittance
        I(port_in, core_in) <+ amplifier * c_series_in * ddt(V(port_in, core_in));
        I(core_in, vss) <+ g_in * V(core_in, vss) + c_in * ddt(V(core_in, vss));
        I(lag_in, vss) <+ V(lag_in, vss) - V(core_in, vss) + ddt(V(lag_in, vss)) / (`M_TWO_PI * f_in_rolloff);
        I(core_in, vss) <+ g_in_rolloff * V(lag_in, vss);

        // output admittance
        I(rfout, core_out) <+ amplifier * c_series_out * ddt(V(rfout, core_out));
        I(core_out, vss) <+ g_out * V(core_out, vss) + c_out * ddt(V(core_out, vss));
        I(lag_out, vss) <+ V(lag_out, vss) - V(core_out, vss) + ddt(V(lag_out, vss)) / (`M_TWO_PI * f_out_rolloff);
        I(core_out, vss) <+ g_out_rolloff * V(lag_out, vss);

        // reverse feedthrough
        I(port_in, vss) <+ amplifier * (g_reverse * V(rfout, vss) + c_reverse * ddt(V(rfout, vss)));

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
        I(rfout, vss) <+ amplifier * y_forward * V(pole2, vss);

        // bypass: series arm
        I(rfin, rfout) <+ bypass * V(rfin, rfout) / bypass_r_series;
        I(rfin, rfout) <+ white_noise(bypass * thermal / bypass_r_series, "series");

        // bypass: shunt arm at rfin
        I(rfin, vss) <+ bypass * (bypass_g_in * V(rfin, vss) + bypass_c_in * ddt(V(rfin, vss)));
        I(rfin, vss) <+ white_noise(bypass * thermal * bypass_g_in, "shunt_in");
        I(rfin, bypass_in) <+ bypass * bypass_c_in_branch * ddt(V(rfin, bypass_in));
        I(bypass_in, vss) <+ V(bypass_in, vss) / bypass_r_in_branch;
        I(bypass_in, vss) <+ white_noise(bypass * thermal / bypass_r_in_branch, "branch_in");

        // bypass: shunt arm at rfout
        I(rfout, vss) <+ bypass * (bypass_g_out * V(rfout, vss) + bypass_c_out * ddt(V(rfout, vss)));
        I(rfout, vss) <+ white_noise(bypass * thermal * bypass_g_out, "shunt_out");
        I(rfout, bypass_out) <+ bypass * bypass_c_out_branch * ddt(V(rfout, bypass_out));
        I(bypass_out, vss) <+ V(bypass_out, vss) / bypass_r_out_branch;
        I(bypass_out, vss) <+ white_noise(bypass * thermal / bypass_r_out_branch, "branch_out");
    end
endmodule
