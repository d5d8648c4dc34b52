# albvga datasheet

albvga is a fully differential baseband variable gain amplifier for the I or Q path of a 2.4 GHz
direct-conversion receiver, in SKY130 at 1.8 V. Its gain in dB follows the control voltage VCTRL
along a straight line over the specification's span of at least 30 dB. It is a port of the
pseudo-exponential amplifier of Yang and Wang, "A low power 48-dB/stage linear-in-dB variable gain
amplifier for direct-conversion receivers" (Section 2), and the changes made for SKY130 are listed
at the end of this datasheet.

## Gain law

The gain is a transconductance times an output resistance. The input pair is a PMOS pair in
triode, whose gm is beta * Vds. A replica half circuit holds its Vds at I_C2 * R1, so gm follows
I_C2. The output resistance ro is set by nfet sinks that carry a copy of I_C1, so ro follows
1 / I_C1. The V-to-I generator makes

    I_C2 / I_C1 = kappa * (0.25 + (1 + y)^2) / (0.15 + (1 - y)^2),   y = a * (VCTRL - VBIAS)

and the gain is B * I_C2 / I_C1. This ratio of two parabolas approximates an exponential in y, so
the gain in dB is close to a straight line in VCTRL over the control range of VBIAS +- 350 mV. The
gain rises with VCTRL.

## Block diagram

```
 VCTRL, VBIAS ──> vga_vtoi ──I_C2──> vga_bias (R1, V_T, S_REF, bandgap and overdrive servo)
                     │                  │ S_REF, V_T
                     │                  v
                     │        2 x vga_ea (replica loops: V3, VC_R)
                     │        2 x vga_boost (drain boosts: VCP, VCN)
                     │                  │
                     └──I_C1──────────> vga_core (drawn) ──> VOUTP, VOUTN
 VINP, VINN (1 kOhm per side) ────────> vga_core
```

| block | contents |
|---|---|
| vga_bias | IREF mirror tree, input common-mode sense (VCMIN), a current-mode bandgap that sets the triode overdrive, S_REF tracker held at that overdrive by a servo, R1 and V_T |
| vga_vtoi | control dividers, NMOS and PMOS square-law pairs with OTA source servos, the I_C1 and I_C2 outputs |
| vga_ea | precise folded-cascode error amplifier, two instances (ea_source and ea_drain, the replica's source and drain loops) |
| vga_boost | fast folded-cascode drain boost without an output mirror, two instances (boost_p and boost_n) |
| vga_core | triode input pair and tail, regulated-cascode fold, DC removal, output stage, common-mode amplifier, replica branch |

vga_core is drawn in Magic and is simulated from the extraction of its layout in the electrical
characteristics, the curves and the model's fit. The other four blocks are simulated as schematics with estimated wire capacitors
and junction areas.

## Ports

The ports are those of the albvga subcircuit in cells/albvga.spice, in its order. The last column
names what drives or loads each port in the testbench fixture (benches/fixture.spice).

| port | direction | level | driven or loaded by |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | a voltage source at the corner's supply |
| VSS | ground | 0 V | ground |
| IREF | input | 10 uA into the pin | a 10 uA current source from VDD, sunk by an NMOS diode in vga_bias |
| VBIAS | input | VDD/2 | a voltage source at VDD/2, feeding only gates and the control dividers |
| VCTRL | input | VBIAS +- 350 mV | a voltage source in series with VBIAS |
| VINP | input | common mode 0.35 V, 400 mVpp differential at most | a source at 0.35 V common mode through 1 kOhm (the mixer) |
| VINN | input | common mode 0.35 V, 400 mVpp differential at most | the complementary source through 1 kOhm |
| VOUTP | output | common mode VBIAS, 400 mVpp differential | 200 fF to ground (the next filter's input) |
| VOUTN | output | common mode VBIAS, 400 mVpp differential | 200 fF to ground |

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.62 to 1.98 V, 1.8 V typical |
| temperature | -40 to 85 C |
| reference current IREF | 10 uA into the pin |
| VBIAS | VDD/2 |
| control range | VCTRL = VBIAS +- 350 mV |
| input common mode | 0.35 V |
| source | 1 kOhm per side |
| load | 200 fF per side |

albvga is characterized at five corners:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 85 C | low |

The triode input pair needs the low input common mode. Because the output sits at VBIAS, one
albvga cannot drive a second one directly. A cascade needs a coupling network (a series capacitor
and a bias resistor) or a level shifter between the stages.

## Electrical characteristics

Each row gives the minimum, the typical (tt) and the maximum over the five corners of one figure
of a whole `signoff run` of signoff/albvga.toml. Rows with mismatch come from 30 samples at tt,
and a row that is a sigma gives it in the typical column. The specification's limits and the
status of each row are in the Results section of the README. The generated tables of this
datasheet were written from the CI run of commit 08e5dd0, which gives the README's results table
unchanged.

<!-- electrical: written by `make datasheet` from a whole `signoff run`; do not edit by hand -->

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| Maximum gain | VCTRL = VBIAS + 350 mV, 100 kHz | 21.04 | 27.58 | 35.62 | dB | vga_core extracted, five corners |
| Minimum gain | VCTRL = VBIAS - 350 mV, 100 kHz | -15.2 | -12.18 | -9.691 | dB | vga_core extracted, five corners |
| Gain span | VCTRL = VBIAS +- 350 mV, 100 kHz | 36.13 | 39.76 | 45.31 | dB | vga_core extracted, five corners |
| Gain error from its best straight line | largest distance from the least-squares line through 15 points, 50 mV apart | 0.5332 | 0.7175 | 1.386 | dB | vga_core extracted, five corners |
| -3 dB bandwidth | maximum gain, 200 fF per side | 1.209 | 1.576 | 1.932 | MHz | vga_core extracted, five corners |
| Input-referred noise | maximum gain, 200 kHz, source resistors excluded | 22.74 | 45.1 | 77.68 | nV/rtHz | vga_core extracted, five corners |
| THD | maximum gain, 100 kHz, 400 mVpp differential output | -72.81 | -72.28 | -70.24 | dB | vga_core extracted, five corners |
| THD | minimum gain, 100 kHz, 400 mVpp differential input | -44.4 | -43.3 | -42.53 | dB | vga_core extracted, five corners |
| Output common mode from VBIAS | 9 control levels, and a 400 mVpp tone at maximum gain | 1.643 | 2.012 | 2.602 | mV | vga_core extracted, five corners |
| Supply power | worst over 9 control levels |  | 0.6482 |  | mW | vga_core extracted, tt |
| Output common mode from VBIAS, mismatch | both ends of the control range | 1.72 |  | 16.76 | mV | vga_core extracted, 30 samples at tt |
| Differential output offset, sigma | maximum gain, untrimmed |  | 44.24 |  | mV | vga_core extracted, sigma of 30 samples at tt |
| Gain span, mismatch | VCTRL = VBIAS +- 350 mV | 38.14 |  | 51.08 | dB | vga_core extracted, 60 samples at tt and ss_cold |
| Minimum gain, sigma | VCTRL = VBIAS - 350 mV |  | 0.9323 |  | dB | vga_core extracted, sigma of 30 samples at tt |
| Maximum gain, sigma | VCTRL = VBIAS + 350 mV |  | 1.519 |  | dB | vga_core extracted, sigma of 30 samples at tt |
| Common-mode loop gain | lowest frequency, worst of VCTRL minimum, mid and maximum | 63.13 | 68.94 | 70.4 | dB | vga_core extracted, five corners |
| Phase margin, lowest loop | every loop, worst of VCTRL minimum, mid and maximum | 56.17 | 61 | 63.63 | deg | vga_core extracted, five corners |

<!-- end of electrical -->

## Typical curves

`make plots` writes each curve below from fresh runs of one bench, with the extracted core.

![Gain against VCTRL at the five corners](plots/gain_law.png)

The gain at 100 kHz against VCTRL - VBIAS at the five corners, from the ac bench.

![Frequency response at maximum gain at the five corners](plots/response.png)

The differential response at maximum gain into 200 fF per side at the five corners, from the bw
bench.

![Input-referred noise at maximum gain at the five corners](plots/noise.png)

The input-referred noise density at maximum gain at the five corners, from the noise bench with
the source resistors silent. The density rises toward low frequencies, where flicker noise
dominates, and the specification's limit applies at 200 kHz (dotted line).

![Output spectrum at maximum gain at tt](plots/spectrum.png)

The spectrum of the differential output at maximum gain with 400 mVpp out at 100 kHz, at tt, from
the thd bench. It is taken with a Hann window over the last five periods of the transient, and
harmonics 2 to 9, which the THD figure sums, are marked.

![vga_core layout](plots/vga_core_layout.png)

The drawn vga_core from layout/vga_core.tcl, as written by `make layout-plot` from the built GDS.
The matched groups are placed in common-centroid rows, with the MIM capacitors at the bottom.

## Model

The Verilog-A model model/albvga_stage.va, compiled by OpenVAF, is the gain law above with the
generator's floor terms fixed at 0.25 and 0.15. It has a triode pair that compresses as I_C2
rises, an output conductance that follows a power of I_C1, one pole that moves with
the output conductance, a white input noise and a tanh output limit. The model bench of the
signoff run fits every parameter at each corner from a transistor simulation of the whole circuit
at the same corner (vga_core extracted), then simulates the model and compares its gain with the
transistors' at nine control points.

| parameter | meaning | taken from |
|---|---|---|
| a | slope of y = a (VCTRL - VBIAS), in 1/V | I_C2 / I_C1 from R1's current in vga_bias and vga_vtoi's output devices at nine control levels, fitted in log together with inversion_n and inversion_p |
| kappa | I_C2 / I_C1 at VCTRL = VBIAS | the same currents at VCTRL = VBIAS |
| inversion_n, inversion_p | Vov0 / (2 n UT) of the NMOS and PMOS square-law pairs at y = 0, in an EKV interpolation (large values give the plain square law) | the same fit |
| generator_residual_db | worst residual of the generator fit (the bench fails above 1 dB) | the same fit |
| b | gain constant B, the gain at VCTRL = VBIAS over kappa | the .ac gain at 100 kHz at VCTRL = VBIAS |
| gm_compression | theta in gm = c2 / (1 + theta (c2 - 1)), where c2 is I_C2 relative to VCTRL = VBIAS | the Norton transconductance (gain over output impedance) against I_C2 at the nine levels |
| ro_exponent | p in go = c1^p, the output conductance against I_C1, both relative to VCTRL = VBIAS | the output impedance from .ac current probes at VOUTP and VOUTN, against I_C1 |
| pole, pole_exponent | output pole at VCTRL = VBIAS, and its exponent on the output conductance | the -3 dB bandwidth at both ends of the control range, through the model's own output conductance |
| input_noise | white input-referred noise density | .noise at maximum gain, 200 kHz, source resistors silent |
| swing | differential output limit | the settled end of a transient at maximum gain in which 200 mV of differential DC at the sources ramps in over 20 us |
| vdd | supply of the corner | the corner |

The model_agreement row holds the model's largest gain error against the transistors at the nine
control points, at most 1 dB at every corner.

<!-- model: written by `make datasheet` from a whole `signoff run`; do not edit by hand -->

| parameter | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| a | 1/V | 2.421 | 2.84 | 2.078 | 3.187 | 2.237 |
| kappa |  | 1.16 | 1.208 | 1.142 | 1.182 | 1.135 |
| inversion_n |  | 4.018 | 3.885 | 4.924 | 2.697 | 3.848 |
| inversion_p |  | 2.046 | 2.339 | 2.412 | 1.439 | 1.719 |
| generator_residual_db | dB | 0.02737 | 0.167 | 0.0137 | 0.1845 | 0.03461 |
| b |  | 2.203 | 3.735 | 2.416 | 2.226 | 1.322 |
| gm_compression |  | 0.05048 | 0.05803 | 0.05443 | 0.04745 | 0.04216 |
| ro_exponent |  | 0.9448 | 0.9491 | 0.9378 | 0.9507 | 0.9462 |
| pole | MHz | 1.577 | 1.427 | 1.4 | 1.753 | 1.688 |
| pole_exponent |  | -0.1027 | 0.01785 | -0.1184 | -0.0403 | -0.2288 |
| input_noise | nV/rtHz | 45.09 | 22.74 | 56.54 | 31.43 | 77.68 |
| swing | V | 1.246 | 1.116 | 1.146 | 1.307 | 1.285 |
| vdd | V | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 |
| gain_error_db (model_agreement) | dB | 0.07859 | 0.179 | 0.07574 | 0.1346 | 0.05244 |

Fitted by the model bench of the same run at each corner, vga_core extracted.

<!-- end of model -->

## Comparison with the reference design

The reference design's figures are from Yang and Wang, Section 3 and Tables 2 and 3, in a 0.18 um
process. Its gain range is measured, and it fell 12 dB short of its simulation because the output
stage could not carry the current at low control voltage (Section 3). Its bandwidth and power are
simulations, the bandwidth with no load, and Table 2 gives its noise without a frequency or a
reference point. albvga's bandwidth is taken at maximum gain into 200 fF
per side, the next filter's input. albvga's area is that of the drawn vga_core alone (89,620 um2
in the `signoff run` of signoff/vga_core.toml in the CI run of 695de10), since vga_bias, vga_vtoi, vga_ea and
vga_boost are not drawn. The figure of merit is that of Eq. (26), tunable gain times bandwidth
over power times area in dB MHz / (mW mm2). `make datasheet` computes albvga's at tt from the gain
span, the bandwidth and the power of the run and the drawn area.

<!-- comparison: written by `make datasheet` from a whole `signoff run`; do not edit by hand -->

| quantity | Yang and Wang, Tables 2 and 3 | albvga, tt | albvga, every corner |
|---|---|---|---|
| Gain (dB) | -3 to 45 | -12.2 to 27.6 | minimum -15.2 to -9.7, maximum 21.0 to 35.6 |
| Tunable gain (dB) | 48 | 39.8 | 36.1 to 45.3 |
| Minimum bandwidth (MHz) | 3, unloaded, simulated | 1.58, 200 fF per side | 1.21 to 1.93 |
| THD (dB) | -42 | -72.3 at maximum gain, -43.3 at minimum gain | -72.8 to -70.2 at maximum gain, -44.4 to -42.5 at minimum gain |
| Noise | 2.5 uV/rtHz | 45.1 nV/rtHz at 200 kHz, input-referred | 22.7 to 77.7 nV/rtHz |
| Power (mW) | 0.433 to 0.549, simulated over the gain range | 0.648, worst over the control range |  |
| Supply (V) | 1.8 | 1.8 | 1.62 to 1.98 |
| Area (mm2) | 0.0045, core | 0.0896, vga_core alone |  |
| FOM, Eq. (26) (dB MHz / (mW mm2)) | 58,288 | 1,079 |  |

albvga's columns are from the same run (vga_core extracted, five corners), with the area of vga_core from `signoff run` of its own configuration.

<!-- end of comparison -->

## Changes in the port to SKY130

Each row gives a change from the reference design, the reason for it and the run that shows the
result. The figures are from the signoff run recorded in the README and
the design review (vga_core extracted, five corners and 30 samples at tt), unless another run is
named.

| change | reason | figure and run |
|---|---|---|
| The triode pair's source follows S_REF, made in vga_bias by a pfet_01v8_lvt tracker whose gate sits on the sensed input common mode (VCMIN) and whose overdrive a servo holds against a current-mode bandgap (a resistor ratio times a junction voltage, so the supply and the resistors' absolute value do not enter). The reference design fixes the source at its bias voltage (Eq. (20)). | With a fixed source the overdrive follows the threshold of pfet_01v8_lvt, which runs from 0.27 to 0.69 V over the corners (devices bench). The channel conductance, the noise and the fold's burden would then double between corners. | Triode overdrive 343.4 mV (tt) to 351.2 mV (ss_cold) at the five corners and 342.9 to 350.5 mV at the six crossings, op bench in the CI run of 695de10 (signoff/albvga.toml and signoff/albvga_crossings.toml). |
| VBIAS is the VDD/2 reference that the receiver's control and the next filter share. It is the centre of the control range and the target of the output common mode, and it feeds only gates and the control dividers. | Once the triode source is taken from the input common mode, the bias pin no longer sets an operating point inside the stage, so it can serve as the common-mode reference of the chain. | Output common mode 1.6 mV (ss_cold) to 2.6 mV (ff_hot) from VBIAS, cm bench. |
| Each square-law pair in vga_vtoi is driven from divided levels of VBIAS and VCTRL, and its sources sit on a node that an OTA servo holds so that a reference device carries I_0. The reference design drives its pairs at VDD/2 +- dV with the sources on the rails. | Its slope a = 1 / (VDD/2 - Vth) moves with the threshold and the supply. With the servo, y = m dV / Vov0, and the threshold and the supply cancel. A flipped voltage follower in place of the OTA forces its reference device into triode. | Smallest Vds - Vdsat of any generator device 113.5 mV (ff_hot) to 321 mV (ff_cold), op bench. I_C2 / I_C1 spans 38.1 to 48.1 dB, vtoi bench. |
| Each drain of the triode pair is held at V_T by a regulated cascode, a pfet_01v8_lvt common-gate fold device whose gate a vga_boost amplifier drives. | At minimum gain the triode device's channel conductance is many times its gm, so a plain common gate passes only a small part of the signal current, and its spread over the control range bends the gain law. | Fold transfer T_F 0.994 to 0.996 at minimum gain, op bench. Best-line error 0.71 dB at tt and 1.39 dB at worst (ff_cold), ac bench. |
| NMOS sinks at the fold drains remove the DC of the triode current. Their reference is the replica's own fold current (same V3, same S, same Vds), and a fixed I_M of 10 uA a side stays in the signal diodes that feed MO2. | The triode current's DC rises with I_C2 over the control range and must not reach the output stage. A tail copy at another Vsd removes a few percent too much and starves I_M, while the replica's fold current carries the same channel-length error as the main pair. | I_M 9.26 uA (ss_cold) to 9.98 uA (ff_hot), op bench. |
| Two amplifier cells replace one. vga_ea is a precise, slow folded-cascode amplifier for the replica loops, and vga_boost is a fast folded-cascode drain boost without an output mirror. | One cell served both the slow replica loops and the fast boosts. Its input offset sigma was 3.7 to 4.4 mV against the 1 mV that the Vds budget needs, and the gain at VCTRL minimum spread from -1.7 to -13.1 dB over 30 samples. The boost's output mirror gave 29 percent of the noise power at ff_hot. These figures are from the first whole circuit's signoff run on the schematic, a diagnostic deck under `signoff sim --samples 30` and a .noise run at ff_hot. | Input offset sigma 0.38 to 0.46 mV for the four amplifiers, amplifiers bench, 30 samples at tt. |
| The common-mode amplifier, a degenerated differential-difference pair whose gates sit on VOUTP, VOUTN and VBIAS, drives all of the output sink MO1 through a 1:4 mirror into a node with 6 pF to VSS, the loop's dominant pole. Nothing is trimmed at tt. | The second edition split MO1 into a fed-forward part trimmed at tt and a small part that the common-mode amplifier drove, which left too little loop gain at minimum gain. The output common mode was then 54 to 66 mV off at the four outer corners (the first whole circuit's signoff run). | Common-mode loop gain 63.4 dB (ff_hot) to 70.7 dB (ff_cold) and phase margin 55.8 to 63.3 deg, stability bench. Output common mode 1.6 to 2.6 mV off, cm bench. |
| The generator's floor terms are 0.25 for I_C2 and 0.15 for I_C1, in place of the reference design's 0.125 for both. | A larger floor raises I_C2 at minimum gain, and with it the triode Vds, against which the amplifier offsets move the minimum gain. Raising both floors to 0.25 bent the law past the 1.5 dB linearity limit (1.82 dB at ss_cold), so the I_C1 side stays at 0.15. | Triode Vds at minimum gain 7.5 to 14.8 mV with 0.125 (op bench on the schematic at the five corners), and 13.5 to 22.7 mV with 0.25 and 0.15 (op bench at the five corners in the whole signoff run with vga_core extracted, the README's results table at a5de90a). It is still under the 20 mV of the op_vds_min row, which stays open after three recorded attempts. |
| The triode pair, the replica device, the fold devices and the long copies of I_C1 are pfet_01v8_lvt, each pair device in its own n-well tied to its source. The input pair uses L = 2 um and the generator's square-law pairs L = 12 um. ro is set by the nfet sinks MO1 at L = 0.15 um. | The threshold of pfet_01v8 left the generator's diodes too low for their copies. Long channels keep square-law behaviour. The Early voltage of lvt output sources rises with current, so their ro followed 1 / I_C1 poorly, while the short nfet's Early voltage stays nearly constant over the control range. | Gain span 36.1 dB (ss_hot) to 45.3 dB (ss_cold), ac bench. Power 0.648 mW at tt, power bench, both in the CI run of 695de10. |
| The inputs sit at 0.35 V of common mode. | The triode pair's source sits at the input common mode plus \|Vth\| plus the overdrive, and the tail above it needs room under VDD at ss_cold. | Every bench feeds the input at 0.35 V, and the window bench holds the gain law at 0.30 and 0.40 V at every corner (span at least 36.1 dB, maximum gain at least 21.0 dB, CI run of 695de10). |
