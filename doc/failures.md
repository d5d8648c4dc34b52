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
| The model bench at ss_cold still took the record at -262.5 mV from the transient fallback, and that record read about 0.5 dB off the ac bench. | ngspice's transient fallback runs for 10 us from zero, and the replica loops' compensation needs far longer. | The fallback runs for 150 us (`optran 1 1 1 100n 150u 0`), and the bench fails when any held node of any operating point stands more than 5 mV off its reference. In the `make cascade` run recorded in doc/cascade.md the same three records took the fallback, and the transistor gains at -350, 0 and +350 mV agree with the ac bench at ss_cold within 0.01 dB. |
| The model was held against the transistors at the nine levels at which theta and p were fitted. | The check shared its points with the fit. | The comparison runs at nine levels that no parameter was fitted on (the Model section of the README): 0.079 to 0.185 dB at the five corners. |
| The model's swing at ss_hot was 1.145e-06 V, against 1.116 to 1.307 V at the other four corners, so the model was a dead stage in any transient there: 0.0023 mVpp out for a 100 kHz tone that its own gain puts at 400 mVpp (a diagnostic tran of the compiled model). | The swing came from an op with the inputs' DC altered to +-0.1 V. Every stepping method failed there, and ngspice's transient fallback keeps the sources' waveform values, so the point had no input at all. It was the only point of the bench that no check read. | The bench now fails unless the overdriven record's sources hold 200 mV, which refused the former op at ss_hot. The overdrive ramps in over 20 us by a transient from the settled point at maximum gain, and the output and held nodes must settle over its last half: swing 1.146 V at ss_hot, and 396 mVpp for the same tone. |

## Operating points of the small-signal benches

Figures from the offset bench (`signoff sim signoff/albvga.toml offset --corner tt,ss_cold -j 2`),
vga_core extracted, 30 mismatch samples at each corner.

| what failed | cause | fix |
|---|---|---|
| At ss_cold, 7 of 12 mismatch samples of the offset bench took their .ac operating point from ngspice's transient fallback. In one, S_R - S_REF was 26 mV, D_R - V_T 46 mV and V3 0.652 V instead of 0.44 V, and .ac read -61.7 dB at minimum gain, which offset_span passed as a 99 dB span. | The fallback's 10 us transient from zero leaves the replica loops far from their point, and no bench looked at the operating point behind its .ac or .noise. | Every .ac and .noise bench saves each operating point and fails above 5 mV on S_R - S_REF, D_R - V_T, DP - V_T or DN - V_T, and its fallback runs for 150 us. Now 15 of 30 samples take the fallback at ss_cold, the worst held node is 1.26 mV off, and the same sample reads -9.17 dB at minimum gain and a span of 43.5 dB. The forced fallback at ss_cold without mismatch gives the gain of a converged operating point within 0.002 dB at both ends of the control range. |


## Fourth edition: the overdrive reference and I_M's source

The triode overdrive is now set by a current-mode bandgap in vga_bias. Its amplifier holds the
two junction nodes equal, so each branch carries Vbe / R1 + VT ln(8) / R2, and five sixths of that
current through Rb gives VREF - G0. Every resistor is the same res_high_po unit, so the figure is
a resistor ratio times a junction voltage and neither VDD nor the resistors' absolute value
enters. The op bench then reads the pair's overdrive at 341.2 to 351.2 mV over the five corners
and the six crossings (`signoff sim signoff/albvga.toml op` and `signoff sim crossings/albvga.toml
op`, one corner each, vga_core extracted).
THD at minimum gain then reads -42.50 to -44.37 dB at the five corners and the six crossings
(`signoff sim ... thd`, one corner each), against -39.54 dB at ss, 1.62 V, 85 C, resistors low
with the former reference.

| what failed | cause | fix |
|---|---|---|
| The overdrive ran from 272 mV (ss, 85 C, resistors low) to 421 mV (ff, -40 C, resistors high) over the six crossings (op). | VREF - G0 took 40 percent from VDD to cancel the resistors' spread at the five corners, so a supply or a resistor corner that moved alone shifted it. | The bandgap reference above. |
| With the servo's square-law relation alone, a constant VREF - G0 still gives a pair overdrive about 6 percent lower at 85 C than at -40 C (op, ratio of the pair's overdrive to 2 (VREF - G0): 0.89 to 0.96). | The overdrive pair nears moderate inversion when hot, and the pair's threshold differs from the tracker's. | R1 / R2 = 13, so VREF - G0 rises about 5 percent from -40 C to 85 C. |
| The reference amplifier's tail sat in triode at the hot corners with W = 8 um, L = 8 um inputs (tail node 0.10 to 0.13 V against 0.16 V of Vdsat, a diagnostic deck of vga_bias alone). | The input common mode is one Vbe, about 0.60 V when hot. | Inputs at W = 16 um, L = 4 um and a W = 8 um, L = 4 um tail unit: at least 34 mV of margin at ss_hot. |
| The first cut, a 4/5 copy, gave 320.9 to 331.6 mV (op, eleven corners). | Under the upper half of the window, which THD at minimum gain needs. | A 5/6 copy: 341.2 to 351.2 mV. |
| The operating point fell back to ngspice's transient op with the reference in its zero-current state at ss_cold (start-up bench). | The bench held the loops with switches, whose hysteresis defeated Newton's method, and the fallback then ended in the held state. | Smooth conductances for the hold, with the transient starting from the held operating point. |
| With an unbounded start-up pull on BGG, op fell back to the transient op at tt, ss_hot and ss_cold_high_supply (a diagnostic op at the three control levels). | The strong pull and the high-gain sense node. | The pull is bounded to one 2.5 uA unit (MBKL). The op bench still needs the fallback at ss_cold (2 of its initial operating points), ss_cold_high_supply (4) and ff_cold_passives_high (4), where the settled 20 us transient that follows gives its figures. |
| XMNI1 to 4, W = 1 um, L = 4 um, had 3.2 mV of Vds - Vdsat at ss_cold under the core's regular-pfet diode. | Vdsat of 0.23 V at 2.5 uA. | A PREF-fed diode and four sinks of W = 8 um, L = 4 um (Vdsat about 0.08 V at ss_cold): at least 154.2 mV at every corner and crossing (op, i_m_source_margin_mv). |

The reference loop, opened at BGG by Tian's method in a diagnostic deck of vga_bias alone, has 41
to 46 dB of gain and 71 to 78 degrees of phase margin at tt, ss_cold, ss_hot, ff_cold, ff_hot and
ff, 1.62 V, 85 C. The stability bench does not probe this loop yet.

The start-up bench holds the servo output and the reference amplifier's output at VDD with the
supply up, releases them at 20 us, and shows both self-set currents leaving zero: at most 1.3 nA
while held and within 0.01 percent of their operating points at 100 us, at every corner and
crossing (`signoff sim ... startup`, one corner each).

What the lower overdrive at the crossings costs:

| row | crossing | before | now | cause |
|---|---|---|---|---|
| op_triode_margin | ff, 1.98 V, -40 C, resistors high | 78.3 mV | 24.1 mV | Vds at maximum gain is I_C2 R1 = 268 mV there; R1 is 12.5 percent high and I_C2 does not follow it, and the former 421 mV of overdrive hid it |
| op_triode_margin | ss, 1.98 V, -40 C | 85.1 mV | 48.5 mV | the same, Vds 241 mV |
| thd_max_gain | ff, 1.98 V, 85 C, resistors high | -64.67 dB | -40.19 dB | S_REF sits lower with the overdrive (0.95 V), so V_T falls to 0.74 V at maximum gain and ea_drain rails (VC_R 13 mV); the replica drain leaves V_T by 8.3 mV |

Both causes are outside vga_bias's overdrive: Vds follows R1's absolute value because I_C2 comes
from IREF, and the fold needs more room between V_T and FP at ff, 85 C. A unit current for the
generator made as a voltage over a res_high_po unit (the bandgap's own current can serve) would
make Vds a resistor ratio as well, and is not built.

Two crossing findings were run again on this reference. The amplifiers bench at ss, 1.62 V,
-40 C, resistors low (`signoff sim crossings/albvga.toml amplifiers --corner ss_cold_passives_low
--samples 30`) now refuses one sample of 30 instead of three: sample 24 still moves 9.83 mV over
the last half at VCTRL mid. Its operating point came from ngspice's transient fallback, which left
S_R 30 mV and D_R 85 mV off, and the replica loops were still settling D_R at 20 us while S_REF and
V_T had settled. The amplifier floor at ff, 1.98 V, 85 C, resistors high reads -187.2 mV, against
-174.5 mV with the former 412 mV of overdrive, for the fold headroom given in the table above.


## Fourth edition: fold headroom and the boost loops

Figures from `signoff sim` of the benches named, vga_core extracted, at the corner or crossing
given (crossings from crossings/albvga.toml).

| what failed | cause | fix |
|---|---|---|
| Bandwidth at maximum gain was 0.890 MHz at ff, 1.62 V, 85 C (bw, ff_hot_low_supply), against at least 1.237 MHz at the five corners. | The main fold devices were in triode at maximum gain: 41 mV of Vsd against 178 mV of Vdsat (op, same crossing). DP sits at V_T, 0.738 V there, which follows the lvt PMOS threshold and falls with the overdrive reference at 1.62 V, while FP was a regular nfet diode at 0.697 V. A fold device in triode has 66 uS of channel conductance a unit, so the signal current reached FP only as far as the boost loop held DP, and the boost's gain falls above 1 MHz. | Signal diodes and MO2 as nfet_01v8_lvt at W = 8 um, L = 8 um, which puts FP 0.17 to 0.19 V lower: 2.07 MHz at the crossing with 19.2 dB of maximum gain, fold margin 112 mV. |
| XMFR was in triode at maximum gain at every corner (50 mV of Vsd against 235 mV of Vdsat at ff_hot_low_supply, op). | One replica fold unit carried a quarter of a side's current, twice the main units' density, into a regular nfet removal diode that sat above FP. | Two XMFR units, and the removal devices as nfet_01v8_lvt at W = 16 um, L = 12 um: XMFR keeps at least 126 mV above Vdsat at the five corners (op_fold_margin), and the removal sinks' flicker current is unchanged at the same length. |
| The two boost loops driven together in common mode had 34.9 deg of phase margin at VCTRL minimum at ff_hot (stability), against 67 deg for one side alone. | DP and DN share S on a current-source tail, so in common mode the triode pair's conductance leaves the plant: the fold device works as a source follower onto DP, the loop gain is 12 dB higher, and the crossover near 4 MHz meets the pole of the fold source at DP, which is lowest at minimum gain where the fold current is smallest. | 5.9 kOhm of res_high_po in series with the boost's 4.4 pF output capacitor, a zero near 6 MHz: 60.9 to 93.7 deg in common mode and 88.5 to 95.8 deg in differential mode at the five corners. Bandwidth at ss_cold went from 1.219 to 1.202 MHz. |
| The stability bench stopped with "modes: illegal index" in its first common-mode run. | A vector first made by `let` after an analysis lives in that analysis's plot, so the next analysis no longer sees the mode counter. | The counters are made in the constant plot before the first analysis. |

## Fourth edition: the last two crossing findings

Figures from `signoff sim crossings/albvga.toml BENCH --corner CROSSING`, vga_core extracted, on
the merged fourth-edition circuit (bandgap reference, lvt fold diodes, boost zero).

| what failed | cause | fix |
|---|---|---|
| At ss, 1.62 V, -40 C, resistors low, one of 30 amplifiers-bench samples (three before the bandgap) still moved 9.83 mV over the last half of its transient. | Its operating point came from ngspice's 10 us transient fallback, which left S_R 30 mV and D_R 85 mV off, and the replica loops were still settling when the 20 us transient ended. | The amplifiers and op benches set the same 150 us fallback as the small-signal benches (`optran 1 1 1 100n 150u 0`): all 30 samples settle, amp_offset sigma 0.35 to 0.42 mV (`--samples 30 -j 3`). |
| At ff, 1.98 V, 85 C, resistors high, ea_drain's output sat 187 mV under its 0.2 V floor at maximum gain. | V_T fell to 0.74 V there while FP, a regular nfet diode, sat too high for the replica fold device, so ea_drain railed to hold D_R. | The lvt signal and removal diodes of the fold mend put FP and RREM 0.17 to 0.19 V lower: the lowest amplifier output now sits 239.6 mV above its floor (op bench). The fold margin there is 45.7 mV at maximum gain, under the 50 mV that op_fold_margin holds at the five corners, and stands in signoff/pending. |
