// albvga stage

`include "constants.vams"
`include "disciplines.vams"

module albvga_stage(VDD, VSS, VINP, VINN, VOUTP, VOUTN, VCTRL, VBIAS);
    inout VDD, VSS, VINP, VINN, VOUTP, VOUTN, VCTRL, VBIAS;
    electrical VDD, VSS, VINP, VINN, VOUTP, VOUTN, VCTRL, VBIAS;
    electrical noise_node, output_node, source_p, source_n;

    // generator: y = a (VCTRL - VBIAS), I_C2 / I_C1 = kappa at y = 0
    parameter real a = 2.0 from (0:inf);
    parameter real kappa = 1.0 from (0:inf);
    parameter real floor_c2 = 0.25 from [0:inf);
    parameter real floor_c1 = 0.15 from [0:inf);
    // Vov0 / (2 n UT) of each square-law pair at y = 0; large values give the plain square law
    parameter real inversion_n = 4.0 from (0:inf);
    parameter real inversion_p = 4.0 from (0:inf);

    // core: gain = B I_C2 / I_C1 with the triode pair's compression and the output's own exponent
    parameter real b = 2.5 from (0:inf);
    parameter real gm_compression = 0.0 from (-1:1);
    parameter real ro_exponent = 1.0 from (0:inf);

    // output pole at VCTRL = VBIAS, following the output conductance
    parameter real pole = 5e6 from (0:inf);
    parameter real pole_exponent = 1.0;

    // ports, differential: across the inputs, and behind the outputs at VCTRL = VBIAS
    parameter real input_resistance = 200e3 from (0:inf);
    parameter real input_capacitance = 0.4e-12 from [0:inf);
    parameter real output_resistance = 400e3 from (0:inf);

    // white input noise (V/rtHz) and differential output limit (V)
    parameter real input_noise = 50e-9 from [0:inf);
    parameter real swing = 1.0 from (0:inf);

    real y, z, inversion_c2, inversion_c1, inversion_c2_mid, inversion_c1_mid;
    real c2, c1, gm_relative, go_relative, gain, pole_hz, differential_input;

    analog begin
        y = a * V(VCTRL, VBIAS);

        // EKV interpolation (ln(1 + exp(m u)) / m)^2, written so that exp never overflows
        z = inversion_n * (1 + y);
        inversion_c2 = pow((max(z, 0) + ln(1 + exp(-abs(z)))) / inversion_n, 2);
        z = inversion_n;
        inversion_c2_mid = pow((z + ln(1 + exp(-z))) / inversion_n, 2);
        z = inversion_p * (1 - y);
        inversion_c1 = pow((max(z, 0) + ln(1 + exp(-abs(z)))) / inversion_p, 2);
        z = inversion_p;
        inversion_c1_mid = pow((z + ln(1 + exp(-z))) / inversion_p, 2);

        // generator currents, each relative to its value at y = 0
        c2 = (floor_c2 + inversion_c2) / (floor_c2 + inversion_c2_mid);
        c1 = (floor_c1 + inversion_c1) / (floor_c1 + inversion_c1_mid);

        // gm follows I_C2, the output conductance follows I_C1
        gm_relative = c2 / (1 + gm_compression * (c2 - 1));
        go_relative = pow(c1, ro_exponent);
        gain = b * kappa * gm_relative / go_relative;
        pole_hz = pole * pow(go_relative, pole_exponent);

        // input noise as the voltage of a 1 Ohm node
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(input_noise * input_noise, "input");
        differential_input = V(VINP, VINN) + V(noise_node);

        // limited gain through one pole
        I(output_node) <+ V(output_node) - swing * tanh(gain * differential_input / swing);
        I(output_node) <+ ddt(V(output_node)) / (2 * `M_PI * pole_hz);

        // input load
        I(VINP, VINN) <+ V(VINP, VINN) / input_resistance + input_capacitance * ddt(V(VINP, VINN));

        // outputs about VBIAS, each behind half the output resistance, which follows the output conductance
        V(source_p, VSS) <+ V(VBIAS, VSS) + 0.5 * V(output_node);
        V(source_n, VSS) <+ V(VBIAS, VSS) - 0.5 * V(output_node);
        I(source_p, VOUTP) <+ V(source_p, VOUTP) * 2 * go_relative / output_resistance;
        I(source_n, VOUTN) <+ V(source_n, VOUTN) * 2 * go_relative / output_resistance;
    end
endmodule
