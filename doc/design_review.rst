Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification
and the plan. Each finding below is a failing case that they worked through by hand, the fix that
albvga builds, and the run that shows the fix today. A second set of cases, read from the plan
and the specification later, follows the first, and a third round, held on the third edition of
the plan after the first whole circuit had been measured, closes the document.

Every figure is from one ``signoff run`` of signoff/albvga.toml on the third-edition circuit:
vga_core from the extraction of its drawn layout, the other blocks as schematics, at the five
corners (and 30 mismatch samples at tt), unless a row names another run. Crossing figures are
from ``make crossings`` (doc/crossings.md). Open findings also stand in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix built
     - shown by
     - figure now
   * - 1
     - A plain common-gate fold passes only 0.29 of the triode current at minimum gain, and its
       spread puts the gain 2.1 dB off its line.
     - high
     - Regulated-cascode fold: each drain held at V_T by a vga_boost amplifier.
     - op bench, t_f at VCTRL minimum (row op_t_f); ac bench, lin_err_db
     - T_F 0.994 to 0.996 at minimum gain over the corners; best-line error 0.71 dB at tt,
       1.39 dB worst (ff_cold). Met.
   * - 1b
     - With S fixed by VBIAS the triode overdrive runs from 0.35 V (ss_cold) to 0.77 V (ff_hot).
     - medium
     - S_REF tracker in vga_bias, its overdrive held by a servo on a square-law pair.
     - op bench, vov_low_mv and vov_high_mv (rows op_vov, op_vov_high), 300 to 360 mV
     - 338.9 mV (ff_hot) to 350.4 mV (ss_cold). Met at the five corners; at the crossings it
       runs from 272 to 421 mV, open (crossings_overdrive).
   * - 2
     - Square law overstates the generator's span; EKV gives 30 to 31 dB at 85 C for y = 0.62.
     - high
     - y near 0.73 at tt, OTA source servos, floor terms 0.25 and 0.15.
     - vtoi bench, ratio_span_db (row vtoi_span); ac bench, span_db
     - I_C2 / I_C1 spans 38.1 dB (ff_hot) to 48.1 dB (ss_cold); the gain spans 36.2 dB (ff_hot)
       to 45.4 dB (ss_cold). Met.
   * - 2b
     - A flipped-voltage-follower servo forces its reference device into triode.
     - high
     - OTA servos, reference drains at least 0.15 V above the source node, lvt diodes.
     - op bench, vtoi_margin_mv (row op_vtoi_margin)
     - Smallest Vds - Vdsat of any generator device: 113.5 mV (ff_hot) to 321 mV (ff_cold).
       Met.
   * - 3
     - Noise was budgeted at tt only: 95 to 126 nV/rtHz hot.
     - high
     - Held triode overdrive, boosts without an output mirror, A13 = 0.5, long output devices.
     - noise bench at every corner, with its five largest contributors in the log
     - 46.0 nV/rtHz at tt, 79.4 worst (ff_hot), 23.7 best (ss_cold). Met.
   * - 4
     - A CMFB that swings MO1 tenfold leaves 40 to 58 mV of common-mode error.
     - medium
     - Third edition: the common-mode amplifier drives all of MO1 (case 12).
     - cm bench, the worse of DC and a 400 mVpp tone (row output_cm)
     - 1.6 mV (ss_cold) to 2.6 mV (ff_hot). Met.
   * - 5
     - Removal and MPO mismatch give an output offset sigma of 125 to 150 mV.
     - medium
     - Removal sinks of 96 um2, ro set by nfet MO1, long output copies, amplifier offsets under
       0.5 mV.
     - offset bench, vos_out_mv (row offset_vos)
     - 47.4 mV sigma over 30 samples at tt, against the plan's 60 mV. Met.
   * - 6
     - Bandwidth falls to 0.91 to 0.99 MHz at ss_cold.
     - high
     - ro set by short nfet sinks, VOUTP and VOUTN drawn apart in the layout.
     - bw bench at every corner, extracted core
     - 1.24 MHz worst (ss_cold), 1.63 MHz at tt. Met.
   * - 7
     - An NMOS-input OTA cannot bring the fold gate down to 0.26 V at ss_cold.
     - medium
     - Folded-cascode vga_boost and vga_ea whose outputs reach 0.2 V; lvt fold devices.
     - op bench, ea_out_low_margin_mv (row op_amplifier_floor)
     - Every amplifier output stays at least 76 mV above the 0.2 V floor (ss_cold). Met at the
       five corners; at ff_hot with resistors high one output sits 175 mV under it, open
       (crossings_amplifier_floor).
   * - 8
     - Error-amplifier offset of 2 mV against 16 mV of Vds moves the minimum gain by about 1 dB.
     - medium
     - Precise vga_ea and vga_boost cells (offset sigma at most 0.7 and 1 mV).
     - amplifiers bench (rows amp_offset_*); offset bench, per-sample gain and span
     - Amplifier offset sigma 0.38 to 0.46 mV; gain sigma 1.29 dB at VCTRL minimum and 1.60 dB
       at maximum; every sample spans at least 38.3 dB. Met.
   * - 9
     - A tail copy at a different Vsd removes 2.4 to 5.5 percent too much and starves I_M.
     - medium
     - Removal referenced to the replica's own fold current; I_M of 10 uA a side.
     - op bench, i_m_*_ua (row op_i_m)
     - I_M 9.26 uA (ss_cold) to 9.98 uA (ff_hot). Met.
   * - 10
     - A first stage at VDD/2 cannot drive a second stage whose input needs 0.35 V.
     - low
     - The model's two-stage sweep couples its stages through a stated high-pass.
     - `make cascade` (doc/cascade.md): 10 pF in series and 1.6 MOhm to 0.35 V on each side
     - Corner 9.95 kHz; the pair spans 72.4 to 90.9 dB over the five corners, with its upper
       -3 dB edge at 0.81 to 1.08 MHz. Met for the model; the AGC loop on transistors still
       needs this coupling or a level shifter (agc_loop in signoff/pending).
   * - 11
     - A start-up shown in one order hides a loop that latches when VDD comes before IREF.
     - medium
     - The function bench runs both orders and prints the worse.
     - function bench at every corner
     - 36.2 dB (ff_hot) to 45.5 dB (ss_cold) of span from power-up in the worse order. Met.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix built
     - shown by
     - figure now
   * - A
     - The plan places only the input pair and the replica device in common centroid and
       interdigitates the tails, output devices and CMFB pairs. An ABAB row has its two
       centroids one pitch apart, so a linear gradient gives a systematic mismatch that no
       mismatch run, DRC, LVS or extraction sees; with an Early voltage near 3 V a 1 percent
       current error moves an output by about 30 mV.
     - medium
     - layout/vga_core.tcl places the input pair with the replica, the tails, the fold and
       removal devices, the signal mirror and MO2, the output sources and sinks and the
       common-mode pairs in common centroid with dummies, and fails when a group's centroids
       differ by more than a grid step.
     - the layout script; the planted fault input_pair_abab in signoff/vga_core.toml
     - Every group's classes share one centroid; the ABAB fault is refused. DRC and LVS pass in
       signoff/vga_core.toml. Met.

Third round: the third edition
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix built
     - shown by
     - figure now
   * - 12
     - A diode-loaded CMFB with a large mirror ratio crosses near 2 GHz with 5 to 14 deg of
       phase margin.
     - high
     - A degenerated differential-difference amplifier drives all of MO1 through a 1:4 mirror
       into a high-impedance node with 6 pF to VSS, the loop's dominant pole; nothing is
       trimmed at tt.
     - stability bench, cm_loop_gain_db and pm_cmfb at VCTRL minimum, mid and maximum
     - Loop gain 63.4 dB (ff_hot) to 70.7 dB (ff_cold); phase margin 55.8 deg (ff_cold) to
       63.3 deg (ss_hot). Met.
   * - 13
     - A beta-proportional unit current makes Vds follow beta, out of triode at ss_cold and
       17 mV at ff_hot's minimum gain.
     - high
     - The unit currents stay independent of beta; only the tracker's overdrive is held, by a
       servo. R1 takes I_C2 straight from the generator.
     - op bench: op_vov, op_vov_high, op_triode_margin, op_vds_min, op_vds_floor
     - Vov 338.9 to 350.4 mV; triode margin 57 mV (ss_cold) to 140 mV; floor c under 0.1 mV.
       Vds at minimum gain is 13.5 mV (ff_cold) to 22.7 mV (ss_hot) against 20 mV: open after
       three recorded attempts (doc/failures.md, op_vds_min).
   * - 14
     - Recovering ro's span from lvt sources needs 1.4 mW.
     - medium
     - ro set by nfet MO1 at L = 0.15 um, whose Early voltage moves only from 1.04 to 1.16 V
       over the control range, fed from long lvt copies of I_C1.
     - ac bench at every corner; power bench at tt
     - Span 36.2 dB (ff_hot) to 45.4 dB (ss_cold); power 0.621 mW at tt. Met.
   * - 15
     - The third edition's noise estimate was optimistic: 97 to 103 nV/rtHz at ff_hot.
     - high
     - Boosts without an output mirror, A13 = 0.5, long output devices, the overdrive held near
       0.345 V.
     - noise bench with its five largest contributors; offset bench, offset sigma
     - 79.4 nV/rtHz at ff_hot; output offset sigma 47.4 mV. Met.
   * - 16
     - A bias that sets its own current can stay at zero.
     - high
     - A trickle copy of PREF into each servo leg keeps the servo's inputs conducting at zero
       current; the servo and the follower each have a phase-margin row.
     - startup bench from a forced zero-current state (rows startup_zero, startup);
       stability bench (rows pm_bias_servo, pm_bias_follower)
     - The tracker starts at 3 pA at most and settles to its operating current (ratio 1.000)
       at every corner; phase margin 78.3 deg and 59.0 deg worst (ff_cold). Met.

Review of the built third edition
---------------------------------

The built circuit (netlists, benches, layout and measurement code) was read again, short
diagnostic decks were run through ``signoff sim``, and the binding rows were run at the six
crossings. The figures in the last column are from the whole ``signoff run`` of
signoff/albvga.toml and signoff/albvga_crossings.toml in the CI run of commit 695de10, vga_core
extracted, on the fourth-edition circuit, unless a cell names another run. The crossings are
those of crossings/albvga.toml, and signoff/albvga_crossings.toml judges the binding rows and the
triode overdrive there in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 18 27

   * - #
     - failing case
     - severity
     - fix built
     - shown by
     - figure now
   * - 22
     - The two boost loops have a common-mode mode that the one-side probe cannot see: both
       probes driven together gave 35.4 deg at ff_hot at VCTRL minimum, against 68 to 83 deg
       for one side alone.
     - high
     - 5.9 kOhm of res_high_po in series with each boost's 4.4 pF output capacitor, a zero near
       6 MHz for the common-mode plant.
     - stability bench, both probes in phase and in anti-phase at VCTRL minimum, mid and
       maximum (rows pm_boost_cm, pm_boost_dm)
     - Common mode 61.1 deg (ff_hot) to 93.7 deg (ss_cold), differential mode 88.5 to
       95.8 deg at the five corners; bandwidth at ss_cold 1.209 MHz. Met.
   * - 23
     - Benches took .ac operating points from ngspice's transient fallback: at ss_cold one
       offset sample read -61.7 dB at minimum gain and passed as a 99 dB span.
     - high
     - Every bench that takes a figure from .ac or .noise saves each operating point and fails
       when S_R, D_R, DP or DN stands more than 5 mV off its reference; the fallback runs for
       150 us (``optran``), long enough for the replica loops.
     - ac, bw, noise, offset, ports, window, stability and op benches (row op_loop_error for
       the op bench), and the model's own run
     - In ``signoff sim signoff/albvga.toml offset --corner tt,ss_cold`` the same sample read
       -9.17 dB and a 43.5 dB span, and 15 of 30 samples at ss_cold took the settled fallback
       with the worst held node 1.26 mV off. In the CI run the smallest span of any sample is
       38.14 dB (tt) and the op bench's held nodes are at most 0.092 mV off. Met.
   * - 24
     - The input common-mode window was about +-50 mV: the main fold had 82 mV of Vsd against
       155 mV of Vdsat at ff_hot, and XMFR ran in triode at maximum gain at every corner.
     - high
     - Signal diodes, MO2 and removal sinks as nfet_01v8_lvt, which lowers FP and RREM by
       0.17 to 0.19 V; XMFR as two units at the main fold's density.
     - op bench (row op_fold_margin); window bench at 0.30 and 0.40 V of input common mode
       (rows window_span, window_gain_max)
     - Fold margin 128.1 mV worst at the five corners (ff_hot); span 36.11 dB (ss_hot) and
       maximum gain 21.01 dB (ff_hot) worst at 0.30 and 0.40 V. A diagnostic scan met both
       limits from 0.15 to 0.55 V at every corner. At ff, 1.98 V, 85 C, resistors high the fold
       margin is 45.7 mV (``make crossings``), which stands in signoff/pending.
   * - 25
     - The gain constant follows beta, and the output offset with it: 102 mV sigma at ss_cold
       against 47.4 mV at tt.
     - medium
     - The offset bench runs its 30 samples at ss_cold as well as tt, with offset_span at both
       and the offset referred to the input.
     - offset bench, 30 samples at tt and at ss_cold (rows offset_span, offset_vos_input)
     - Input-referred sigma 1.73 mV at tt and 1.34 mV at ss_cold; output sigma 44.2 mV at tt.
       The output sigma at ss_cold read 100.7 mV in the offset run named in case 23, which the
       60 mV offset_vos row, held at tt, does not judge. A constant-gm unit current for I_C2 is
       not built.
   * - 26
     - I_M's source had 3.2 mV of saturation margin at ss_cold.
     - medium
     - A PREF-fed diode and four sinks of nfet_01v8 at W = 8 um, L = 4 um (Vdsat about 0.08 V).
     - op bench (row op_i_m_margin)
     - At least 154.2 mV at the five corners and the six crossings. Met.
   * - 27
     - Two binding rows failed at the crossings: bandwidth 0.890 MHz at ff, 1.62 V, 85 C, and
       THD at minimum gain -39.54 dB at ss, 1.62 V, 85 C, resistors low, where the triode
       overdrive fell to 272 mV.
     - high
     - The fold mend of case 24, and a current-mode bandgap in vga_bias that sets the overdrive
       as a resistor ratio times a junction voltage, so the supply and the resistors' absolute
       value do not enter.
     - signoff/albvga_crossings.toml in CI (binding rows, op_vov, op_vov_high at the six
       crossings); make crossings (doc/crossings.md)
     - Bandwidth 2.028 MHz at ff, 1.62 V, 85 C; THD at minimum gain -43.94 dB at ss, 1.62 V,
       85 C, resistors low, and -42.53 dB worst over the eleven corners; overdrive 342.9 to
       351.2 mV at the eleven corners. Met.
   * - 28
     - The model's swing at ss_hot, 1.1e-6 V, came from a fallback that dropped the input.
     - medium
     - Overdrive ramped in from the settled point; input and settling checked.
     - model bench
     - 1.146 V at ss_hot in the CI run of 08e5dd0. Met.
