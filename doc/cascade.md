# Two stages in cascade

`make cascade` (measure/cascade.py) writes this file and its plot. Do not edit it by hand.

Two copies of the Verilog-A stage model (model/albvga_stage.va, compiled by OpenVAF) are simulated in cascade in ngspice. Both stages share VCTRL and VBIAS (VDD/2 of the corner). The first stage is driven as the transistors are in the fixture, through 1 kOhm per side at 0.35 V common mode. The first stage's output sits at VBIAS, so the second stage is coupled through a 10 pF series capacitor on each side, with a 1.6 MOhm resistor from each second-stage input to a 0.35 V source. This high-pass has its corner at 9.95 kHz, and its loss at 100 kHz (0.043 dB) is part of the total gain below. The coupling parts are ideal and do not follow the corner's resistor and capacitor skew. The second stage drives 200 fF per side.

The model's parameters at each corner come from a fresh run of the model bench (`signoff sim signoff/albvga.toml model`) made by the same `make cascade` run on 2026-12-23. The floors of the generator law are not fitted and are set to 0.25 (I_C2) and 0.15 (I_C1). VCTRL is swept over VBIAS +- 350 mV in 15 points, and the total gain is taken at 100 kHz. Both stages share VCTRL, so the pair's gain in dB is twice that of one stage, and so are its span and best-line error. The band of the pair is taken at the control point of maximum gain, 3 dB below the peak of a sweep from 10 Hz to 1 GHz.

Note that the model's outputs are ideal sources, so the 200 fF loads do not move the upper edge. It is set by the two equal stage poles that the model bench fitted to the transistors, and lies near 0.64 times the pole of one stage.

## Results

| corner | VDD (V) | span (dB) | best-line error (dB) | maximum gain (dB) | minimum gain (dB) | upper -3 dB (MHz) | lower -3 dB (kHz) | model error (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 79.80 | 1.21 | 55.41 | -24.39 | 1.059 | 9.81 | 0.085 |
| ss_cold | 1.62 | 90.94 | 2.54 | 71.72 | -19.22 | 0.809 | 9.75 | 0.418 |
| ss_hot | 1.62 | 72.49 | 0.87 | 53.00 | -19.49 | 0.957 | 9.79 | 0.070 |
| ff_cold | 1.98 | 89.80 | 2.49 | 61.49 | -28.31 | 1.083 | 9.81 | 0.158 |
| ff_hot | 1.98 | 72.36 | 1.15 | 41.71 | -30.66 | 0.916 | 9.78 | 0.067 |

The model error is the model bench's largest gain difference between one model stage and the transistors at nine control points.

## Failures

Every corner ran, and the model bench met its row at each.

## Plot

![Total gain against VCTRL and the response at maximum gain](plots/cascade.png)
