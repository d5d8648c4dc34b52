# Design failures

Each entry is a failure met while designing albvga, with its cause and fix. Figures are from the
block or whole-circuit benches named, schematic, at the corner given.

## vga_vtoi

| what failed | cause | fix |
|---|---|---|
| Both source servos nearly oscillated (12 and 0.7 deg of phase margin, tt). | Pair devices of L = 10 um put 0.5 to 2 pF on the source nodes, a pole near the crossover. | Pairs at L = 4 to 6 um, lower-gm servo inputs, larger compensation capacitors. |
| The block bench printed false Vds - Vdsat margins. | ngspice reads `@m.xdut.$dev[vds]` as an index into the list variable `dev`. | One probe line a device. |
| I_C2/I_C1 spanned only 31 to 37 dB (y near 0.6). | Divider ratio m = 0.43 with Vov0 near 0.25 V gave too little y. | m = 0.6 and Vov0 about 1.2 times higher. |
| I_C1 was 9 % high at VCTRL maximum. | Short output copies (L = 2 um) ran at 0.65 V more Vds than their diode. | Copies of W/L = 2 at L = 3 to 4 um. |
| Servo tails left saturation at ss_cold (-57 mV). | Long, narrow OTA input pairs needed too much Vgs. | Inputs of W = 4 and 8 um at L = 4 um. |
| The PMOS servo's output left saturation at ff_hot (-66 mV) and I_C1 rose to 12.3 uA at mid. | A wide lvt tail pushed the servo node within 0.2 V of VDD at low current. | A regular-Vth tail and lvt loads in the PMOS servo OTA. |
| L = 8 um OTA mirrors cut the PMOS servo's margin to 37 deg at ff_cold. | More gain moved the crossover onto the source-node pole. | Reverted to L = 4 um. |
| I_C1 reached 31 uA at VCTRL minimum (y_p of -0.92 against y_n of -0.69), and the output stage copies it five times. | The PMOS pair's curve differs from the NMOS pair's at its strong end. | Half the bias and output currents, and two 0.8-unit fixed copies in I_C1, so I_C1 = 16 I0 (0.1 + (1 - y_p)^2): 13.7 uA at VCTRL minimum, tt, and a best-line error of 0.44 dB. |
| The PMOS tail went into triode at ss_cold (-69 mV) with W/L = 0.083 and m = 0.69. | The source node rose to 1.55 V. | W/L = 0.13 with m = 0.6. |
| The PMOS servo output sat 5 mV from VDD at ff_hot with an lvt tail (loop gain 14 dB). | The lvt tail's low threshold. | A regular-Vth tail, and a 40 x 40 um servo capacitor for 86 deg at every corner. |

## vga_ea

| what failed | cause | fix |
|---|---|---|
| The boost loop was unstable (-100 to -158 deg, crossover 58 to 108 MHz) with 1:1 mirrors and no capacitor. | The amplifier crossed over above the triode-drain pole that its own 1 pF of input gate capacitance sets. | A MIM capacitor at OUT. |
| With 0.8 pF at OUT the replica loops were unstable (-28 to -40 deg). | The source and drain replica loops interact, and their joint fast mode fell near the node poles. | 1:4 output mirrors and 2.6 pF. |
| Gain was 39 to 41 dB and the held nodes were up to 5 mV off with L = 2 um mirrors. | Low output resistance. | L = 4 um mirrors: 44 to 45 dB, under 3 mV. |
| The 2.6 pF output capacitor that the replica loops needed held the boosts to 0.2 to 0.9 MHz, and the signal bandwidth to 1.15 to 1.77 MHz. | One cell serves both the slow replica loops and the fast boosts. | About 1 pF in the cell, and the replica loops' dominant poles moved into vga_core (6 pF on V3, 4.5 pF on VC_R): boost crossover 5 to 6 MHz, 2.33 MHz of signal bandwidth at tt. |
| The boost loop was unstable again (-30 to 13 deg) without an output capacitor. | The PMOS mirror pole near 20 MHz, from the 300 um2 pair's gate-to-drain capacitance. | PMOS mirrors at L = 1 um and 1 pF at OUT. |
| OUT could not reach 0.2 V (0.26 V) with a W = 2, L = 2 um NMOS mirror. | Too far into strong inversion at 2 uA. | W = 6, L = 3 um, near weak inversion. |
| The input-referred noise stayed near 52 nV/rtHz against a 20 nV/rtHz aim. | At 16 uA an instance, the pair's thermal noise (24 nV/rtHz) and the output mirror (28 nV/rtHz a device) are what that current allows. | Left open at the time; the third edition split the cells into vga_ea and vga_boost (section Third edition: vga_ea and vga_boost). |

## vga_core and vga_bias

| what failed | cause | fix |
|---|---|---|
| The IC1 and IC2 diodes sat at 0.62 V, below what the generator's output copies need. | pfet_01v8 has an |Vth| of 1.0 to 1.1 V at L = 0.5 to 1 um. | lvt diodes and copies. |
| Output resistance was poor with lvt PMOS sources at L = 0.5 um (Early voltage 1.7 to 3.3 V, 17 % mirror error). | Channel-length modulation and DIBL at minimum length. | L = 1 um, later 0.75 um. |
| A half-width feed device carried 47 % too much at 1.9 uA. | The kit's models are binned by width, so W = 4 and W = 8 um units do not scale. | Equal units everywhere in a mirror. |
| The common-mode loop gain was only about 2.5. | Regular PMOS diode loads pushed the DDA's input devices into triode. | lvt loads, W = 8 um, L = 1 um. |
| Output common mode was 58 to 114 mV off with MO1b at 20 to 40 % of the sink. | Too little common-mode loop gain for the feed-forward error. | MO1b at 80 % of the sink, degeneration cut from 10 to 5 kOhm. |
| A stacked lvt diode meant to match the feed device's DIBL put it in triode at minimum gain (+110 mV of common mode at tt). | Too little headroom under the feed device. | Removed; a fixed 0.6 uA subtraction trims the offset instead. |
| Bandwidth at maximum gain fell to 1.15 MHz with the real boost amplifiers. | The boost loops cross over near 0.2 to 0.9 MHz. | Twice the fold devices and output PMOS at L = 0.75 um: 1.55 MHz, at a cost of 3.4 dB of maximum gain. |
| The common-mode loop had 22 to 28 deg of phase margin at tt (crossover 22 MHz at maximum gain, 158 MHz at minimum). | The DDA tails copied I_C1, about 0.4 uA at maximum gain, which put its own poles near 20 MHz. | Tails of 1 uA fixed plus a copy of I_C1 / 2, one MO1b unit a side fed by a doubled mirror: 55 to 78 deg at every corner. A fixed tail alone left no loop gain at minimum gain (-0.2 dB), where ro is only 40 kOhm. |
| Noise was 175 nV/rtHz at tt. | Flicker of small devices after the triode pair: MO2 and the signal diodes (W = 1, L = 0.5 um), MO1b, the removal sinks (W = 2, L = 2 um), and the boosts. | MO2 and MD at W = 4, L = 4 um, removal sinks at W = 8, L = 6 um, MO1a at L = 2 um, one long MO1b, and the faster boost cell: 84 nV/rtHz at tt. |
| Power was 1.20 mW at tt. | I_C1 of 31 uA at VCTRL minimum times five in the output stage, and 10 uA bias lines everywhere. | Bias lines of 2.5 to 5 uA, the generator at half current, I_PO = 7.5 I_C1 from a one-unit diode: 0.76 mW at tt. |
| The CMFB DDA's tail copies went into triode at minimum gain (+72 mV of common mode). | Too little drain room at the copies. | A wider DDA pair (W = 8 um) and W = 2 um reference units. |
| The removal sinks at W = 4, L = 6 um railed ea_drain at ff_hot, maximum gain. | The replica removal diode rose too high. | W = 8, L = 6 um. The replica fold device still leaves saturation at ff_hot, maximum gain (-0.13 V). |
| Two devices named XMNC2 in vga_bias stopped ngspice. | A copy-paste name. | The IBP_CORE copies renamed XMNI. |

## Whole circuit

| what failed | cause | fix |
|---|---|---|
| The gain span at tt fell from 35.8 dB to 32.8 dB with the second generator, and ff_hot gives 27.7 dB. | The output resistance spans only 5.2 times for 9.9 times in I_PO (ac and op benches, tt), because the Early voltage of the lvt output sources rises from 3.3 V to 6.7 V with current; and y falls with sqrt(beta) when hot. | Output sources at L = 1.5 um instead of 0.75 um were tried (ac bench, tt): 34.0 dB of span but 1.1 MHz of bandwidth and 117 mV of common mode, so they were not kept. Left open at the time; the third edition moved ro to short nfet sinks (section Third edition: vga_core). |
| The stability bench printed no loop at all. | ngspice does not expand `${probe}_d`, and reads `@v.xdut.v$probe[acmag]` as an index into `probe`. | Nodes named d_PROBE and l_PROBE, and `alter v.xdut.v$probe acmag = 1`. |

## Third edition: vga_ea and vga_boost

| what failed | cause | fix |
|---|---|---|
| The replica loops had 17 to 42 deg and the boost loops 17 to 30 deg of phase margin with the first high-gain cells (stability, every corner). | The boost's Gm had tripled (crossover 9 to 10 MHz), and a 12 x 12 um error-amplifier mirror put a pole near 1.2 MHz. | 4.4 pF at the boost output, 7.2 pF at the error-amplifier output, and a mirror of W = 3, L = 5 um at 0.31 uA: 60.5 to 93.6 deg. |
| The error amplifier's offset sigma was 0.64 mV (amplifiers, tt, 30 samples). | The mirror and the lvt sources dominated at a 3:4:1 split of tail, source and branch currents. | A 7:8:1 split with a 0.31 uA branch: 0.41 to 0.42 mV. |
| The boost tail loop had 44 to 46 deg in the circuit against 57 to 64 deg alone (boost_tail). | Below its own crossover the boost loop doubles the tail loop's gain, which lags it from 2 to 10 MHz. | 3.6 kOhm of res_high_po in series with the 4 pF tail capacitor (a zero near 11 MHz): 68 to 81.5 deg. |
| The first boost had 31.5 nV/rtHz of input noise at tt (a diagnostic deck of the amplifier alone). | The model gives the weak-inversion pair about twice the shot noise, and the sinks ran at a gm/Id near 9.5. | 8.75 uA a side and sinks at 1.25 uA: 22.5 nV/rtHz at tt, 26 at ff_hot. |
| A pfet_01v8_lvt at L = 40 um stopped ngspice. | The kit's lvt models end at L = 20.2 um. | L = 20 um. |
| Two devices named XNC1 stopped ngspice. | A name clash. | The bias feeds renamed XNV. |

## Third edition: vga_core

| what failed | cause | fix |
|---|---|---|
| I_PO / I_C1 at maximum gain ran from 1.05 (ss_cold) to 8.3 (ff_hot) with lvt output sources at L = 0.35 um fed from a weak-inversion diode (ac, bw and op benches). | DIBL across a drain gap: the diode sat at 0.02 to 0.5 V, the outputs at 0.8 to 1.0 V. | Long lvt copies in strong inversion, and ro set by nfet MO1 at L = 0.15 um. |
| The first circuit's output offset (128 mV sigma). | pfet_01v8_lvt mismatch is 10.9 mV um against 3.36 for nfet_01v8, and the lvt output sources gave about 80 mV a side. | ro set by nfet devices, and large, long current copies: 106 mV sigma with the old amplifiers (offset, 30 samples). |
| A 10 uA MPM against the 5 uA of MO2 left a fixed current in MO1, and ro spanned only 5.5 times at tt (op). | Fixed conductances were 27 percent at maximum gain. | MPM set to exactly A13 * I_M. |
| The common-mode amplifier's output copies ran in weak inversion (lvt W = 2 um, L = 4 um), and output_cm_mismatch was 30.8 mV (offset, 30 samples). | One-unit copies mismatch by about 10 percent there. | W = 1 um, L = 8 um in strong inversion: 15.9 mV. |
| MO1 at 60 units a side was tried and not kept. | Its drain capacitance cut the bandwidth at ss_cold from 1.45 to 1.27 MHz for 1 nV/rtHz less noise (bw, noise). | 40 units a side. |
| A degeneration resistor in the I_C1 diode as pre-distortion was tried and not kept. | It extends the minimum-gain end, which tilts the best line at ss_cold (ac: +0.65 to +1.0 dB of span at ff_hot, best-line error 1.31 to 1.35 dB at ss_cold). | Not kept. |

## Third edition: vga_bias and vga_vtoi

| what failed | cause | fix |
|---|---|---|
| The floor c of Vds = I_C2 R1 + c was 5.5 to 10.8 mV (op). | The I_C2 copy into R1 was 21 percent high at 1.1 uA. | R1 sunk by the generator's own I_C2 output: the drop across R1 fits through zero at every corner. |
| The overdrive servo's tail sat in triode at tt (Vds 0.18 V against Vdsat 0.27 V, a diagnostic deck). | The overdrive pair's gates at VSS left the inputs too low. | G0 lifted to about 0.28 V. |
| The servo sat 15 mV off balance at ss_cold with its output at 0.38 V (diagnostic deck). | Regular-Vth legs needed 1.24 V of Vsg. | lvt legs and loads. |
| The follower shunt was cut off at ss_cold, maximum gain (follower node at 0.21 V, diagnostic deck). | The I_C2 copy was 16 percent short at 0.22 V of Vsd with L = 1 um. | Copies at L = 2 um and half the current density, with a 5 uA spare. |
| The follower loop had 21 deg at tt, and more capacitance at its node pulled ea_source and ea_drain to 47 and 50 deg (stability). | The S_REF pole sat near the crossover. | A 3 pF Miller capacitor across the shunt: 55.7 deg worst, replica loops 57 to 78 deg. |
| The triode overdrive ran from 327 mV (ss_cold) to 358 mV (ff_hot), then from 332 to 358 mV the other way (op). | The supply's share of the overdrive reference was 51 percent, then 30 percent. | 40 percent: 342.7 to 348.2 mV over the five corners. |
| The overdrive sigma was 19.8 mV over 30 samples at tt (op). | Leg current mismatch at 0.15 V of overdrive, and a small overdrive pair. | Four times the area for the pair, the legs and the tracker copy: 14 mV. |
| An overdrive pair of W = 12, L = 8 um moved Vov 12 mV more cold than hot (op). | Beta at L = 8 um against L = 2 um changes with temperature. | W = 6, L = 4 um. |

## Third edition: the triode Vds at minimum gain

The op bench's op_vds_min row asks for at least 20 mV of triode Vds at VCTRL minimum at every
corner. Three attempts were made, each measured with the op and ac benches at the five corners on
the schematic.

| attempt | what was changed | Vds at minimum gain | what it cost |
|---|---|---|---|
| 1 | R1 sunk by the generator's own I_C2 output, y raised for the hot corners, amplifier offsets near zero | 7.5 (ff_cold) to 14.8 mV (ss_hot); 10.7 mV at tt | nothing; span 40.9 to 52.5 dB |
| 2 | floor terms of I_C2 and I_C1 both raised to 0.25 | 13.5 (ff_cold) to 22.7 mV (ss_hot); 17.6 mV at tt | best-line error 1.82 dB at ss_cold and 1.61 dB at ff_cold, over the 1.5 dB limit; maximum gain 18.6 dB at ff_hot |
| 3 | floor terms 0.25 for I_C2 and 0.15 for I_C1 (kept) | 13.5 (ff_cold) to 22.7 mV (ss_hot); 17.6 mV at tt | span 36.2 to 45.5 dB, best-line error 0.52 to 1.39 dB, maximum gain at least 20.9 dB |

The cause is the same in all three. Vds at maximum gain cannot rise much above 190 mV at tt and
220 mV at ss_cold without leaving the triode region (the triode margin row holds 50 mV), and y
still grows with sqrt(beta) when cold, so I_C2 spans 9 to 14 times over the control range at the
cold corners. A larger floor term on the I_C2 side alone bends the law in dB. Holding y over
temperature needs a generator whose unit currents scale as V/R, which is not built. The row stays
in signoff/pending with the figures of attempt 3. Each attempt has its own record in doc/attempts/
(op_vds_min_1.md to op_vds_min_3.md), which the row's out_of_reach names.

## Stage model

Figures from the model command bench (`signoff sim signoff/albvga.toml model`), vga_core extracted.

| what failed | cause | fix |
|---|---|---|
| The reference design's law, gain = B I_C2 / I_C1 with the square law and the floor terms, missed the transistors by 2.9 dB at maximum gain at tt, with a, kappa from a fit of the generator's ratio and B from VCTRL = VBIAS. | The square law's fit to the generator's ratio left 1 dB of residual, because the strong end of each pair leaves square law and its weak end nears weak inversion. The core's gm and ro also follow their currents with exponents near 0.95 rather than 1. | An EKV interpolation (ln(1 + exp(m u)) / m)^2 for each pair, gm compression theta from the stage's Norton transconductance against I_C2, and a term for the output conductance from the output impedance against I_C1. |
| With the output conductance written as (1 - phi) I_C1 + phi, a share phi that does not follow I_C1, the model missed by 0.70 dB at maximum gain at tt with phi and theta fitted by linear least squares, and by 0.50 dB at minimum gain at ff_cold with both fitted in log. | A linear fit weights the large currents, while the gain error in dB comes from the small ones. In log, the fixed share still left 0.26 to 0.37 dB of curvature at minimum gain, where I_C1 is largest. | The output conductance as a power of I_C1, go = c1^p (p = 0.94 to 0.96, with at most 0.06 dB of residual at every corner), and theta fitted in log. |
| With the power law in place, the model missed by 0.26 dB at tt, 0.43 dB at ss_hot and 0.47 dB at ss_cold, worse than before. | a, m_n and m_p were fitted to I_C2 and I_C1 each, with one a for both pairs. One a cannot fit both pairs (a separate fit gives 2.34 and 2.49 per volt at tt), and the compromise left errors of opposite sign in c2 and c1, which add in the gain. | a, m_n and m_p fitted to the ratio I_C2 / I_C1, which is what the gain follows: 0.085 dB at tt, 0.070 at ss_hot, 0.158 at ff_cold and 0.067 at ff_hot. |
| The first model bench refused ss_cold. | At VCTRL - VBIAS = -262.5 mV all three of ngspice's stepping methods failed, and the operating point came from its transient fallback. A fresh operating point at that level converges, so the failure comes from the state that the sweep leaves, and the fallback's point is not fully settled (I_C2 0.6 % low). | The bench accepts a fallback that finishes and prints which records rest on one; an error or a fallback that fails still fails the run. That point sets the worst error of ss_cold, 0.42 dB, against 0.24 dB or less at every other point of that corner. |

## Fourth edition: fold headroom and the boost loops

Figures from `signoff sim` of the benches named, vga_core extracted, at the corner or crossing
given (crossings from crossings/albvga.toml).

| what failed | cause | fix |
|---|---|---|
| Bandwidth at maximum gain was 0.890 MHz at ff, 1.62 V, 85 C (bw, ff_hot_low_supply), against at least 1.237 MHz at the five corners. | The main fold devices were in triode at maximum gain: 41 mV of Vsd against 178 mV of Vdsat (op, same crossing). DP sits at V_T, 0.738 V there, which follows the lvt PMOS threshold and falls with the overdrive reference at 1.62 V, while FP was a regular nfet diode at 0.697 V. A fold device in triode has 66 uS of channel conductance a unit, so the signal current reached FP only as far as the boost loop held DP, and the boost's gain falls above 1 MHz. | Signal diodes and MO2 as nfet_01v8_lvt at W = 8 um, L = 8 um, which puts FP 0.17 to 0.19 V lower: 2.07 MHz at the crossing with 19.2 dB of maximum gain, fold margin 112 mV. |
| XMFR was in triode at maximum gain at every corner (50 mV of Vsd against 235 mV of Vdsat at ff_hot_low_supply, op). | One replica fold unit carried a quarter of a side's current, twice the main units' density, into a regular nfet removal diode that sat above FP. | Two XMFR units, and the removal devices as nfet_01v8_lvt at W = 16 um, L = 12 um: XMFR keeps at least 126 mV above Vdsat at the five corners (op_fold_margin), and the removal sinks' flicker current is unchanged at the same length. |
| The two boost loops driven together in common mode had 34.9 deg of phase margin at VCTRL minimum at ff_hot (stability), against 67 deg for one side alone. | DP and DN share S on a current-source tail, so in common mode the triode pair's conductance leaves the plant: the fold device works as a source follower onto DP, the loop gain is 12 dB higher, and the crossover near 4 MHz meets the pole of the fold source at DP, which is lowest at minimum gain where the fold current is smallest. | 5.9 kOhm of res_high_po in series with the boost's 4.4 pF output capacitor, a zero near 6 MHz: 60.9 to 93.7 deg in common mode and 88.5 to 95.8 deg in differential mode at the five corners. Bandwidth at ss_cold went from 1.219 to 1.202 MHz. |
| The stability bench stopped with "modes: illegal index" in its first common-mode run. | A vector first made by `let` after an analysis lives in that analysis's plot, so the next analysis no longer sees the mode counter. | The counters are made in the constant plot before the first analysis. |
