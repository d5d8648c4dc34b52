# Two stages in cascade

`make cascade` (measure/cascade.py) writes this file and its plot. Do not edit it by hand.

Two copies of the Verilog-A stage model (model/albvga_stage.va, compiled by OpenVAF) are simulated in cascade in ngspice. Both stages share VCTRL and VBIAS (VDD/2 of the corner). The first stage is driven as the transistors are in the fixture, through 1 kOhm per side at 0.35 V common mode. The first stage's output sits at VBIAS, so the second stage is coupled through a 10 pF series capacitor on each side, with a 1.6 MOhm resistor from each second-stage input to a 0.35 V source. Alone, this high-pass has its corner at 9.95 kHz. The coupling parts are ideal and do not follow the corner's resistor and capacitor skew. The second stage drives 200 fF per side, and nothing else loads the first stage.

Each model stage carries the ports that the model bench measured on the transistors at the same corner: a resistance and a capacitance across its inputs, and a resistance behind each output that follows the output conductance, and so 1 / I_C1 to the fitted power. The first stage's output resistance therefore works against the coupling capacitor and the second stage's input resistance in parallel with the bias resistor. This costs gain in the band and raises the lower edge above the high-pass corner alone.

The model's parameters at each corner come from a fresh run of the model bench (`signoff sim signoff/albvga.toml model`) made by the same `make cascade` run on 2026-12-23. The floors of the generator law are not fitted and are set to 0.25 (I_C2) and 0.15 (I_C1). VCTRL is swept over VBIAS +- 350 mV in 15 points, and the total gain is taken at 100 kHz. The band of the pair is taken at the control point of maximum gain, 3 dB below the peak of a sweep from 10 Hz to 1 GHz. The interstage loss is the second stage's differential input over the first stage's open-circuit output, at 100 kHz and maximum gain, from the model's equations; the simulated pair follows those equations within 0.01 dB at every control point, or the corner fails.

## Results

| corner | VDD (V) | span (dB) | best-line error (dB) | maximum gain (dB) | minimum gain (dB) | upper -3 dB (MHz) | lower -3 dB (kHz) | interstage loss (dB) | first stage's output, a side (kOhm) | model error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 75.44 | 2.13 | 45.35 | -30.08 | 1.097 | 50.58 | 10.09 | 183 | 0.079 |
| ss_cold | 1.62 | 85.44 | 2.93 | 60.82 | -24.62 | 0.854 | 40.86 | 11.00 | 244 | 0.179 |
| ss_hot | 1.62 | 68.20 | 1.71 | 43.52 | -24.68 | 0.999 | 47.31 | 9.47 | 188 | 0.076 |
| ff_cold | 1.98 | 85.31 | 2.63 | 50.55 | -34.76 | 1.128 | 52.49 | 11.09 | 187 | 0.135 |
| ff_hot | 1.98 | 69.33 | 1.79 | 32.61 | -36.72 | 1.333 | 61.46 | 9.61 | 140 | 0.052 |

The model error is the model bench's largest gain difference between one model stage and the transistors at nine control levels that no parameter was fitted on.

## Failures

Every corner ran, and the model bench met its row at each.

## Plot

![Total gain against VCTRL and the response at maximum gain](plots/cascade.png)
