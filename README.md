# albvga

albvga is a fully differential baseband variable gain amplifier for the I or Q path of a
2.4 GHz direct-conversion receiver, in SKY130 at 1.8 V, designed at transistor level. Its gain in
dB follows the control voltage VCTRL over more than 30 dB by a pseudo-exponential law (Yang and
Wang, "A low power 48-dB/stage linear-in-dB variable gain amplifier for direct-conversion
receivers", Section 2).

The gain is a transconductance times an output resistance. A PMOS input pair in triode has
gm = beta * Vds, and a replica holds its Vds at I_C2 * R1, so gm follows I_C2. The output stage
is a set of short nfet sinks whose resistance follows 1 / I_C1. The V-to-I generator makes
I_C2 / I_C1 = (0.25 + (1 + y)^2) / (0.15 + (1 - y)^2) with y = a * (VCTRL - VBIAS), which is
straight in dB within about half a dB over y = +-0.7. The floor terms are larger than the
reference design's 0.125 so that the triode Vds stays above 13 mV at minimum gain.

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

| block | file | contents |
|---|---|---|
| vga_bias | cells/vga_bias.spice | IREF mirror tree, input common-mode sense (VCMIN), a current-mode bandgap that sets the triode overdrive, S_REF tracker held at that overdrive by a servo, R1 and V_T |
| vga_vtoi | cells/vga_vtoi.spice | control dividers, NMOS and PMOS square-law pairs with OTA source servos, I_C1 and I_C2 outputs |
| vga_ea | cells/vga_ea.spice | precise folded-cascode error amplifier, two instances: the replica's source and drain loops |
| vga_boost | cells/vga_boost.spice | fast folded-cascode drain boost without an output mirror, two instances |
| vga_core | cells/vga_core.spice | triode input pair and tail, regulated-cascode fold, DC removal, output stage, common-mode amplifier, replica branch |
| albvga | cells/albvga.spice | top level, instances only |

vga_core is drawn by layout/vga_core.tcl and simulated from its extraction in every row of
signoff/albvga.toml. The other blocks are simulated as schematics, with estimated wire
capacitors (cw_*) and junction areas. The IP has no logic.

## Results

Every figure below is from one `signoff run` of signoff/albvga.toml, in the CI run of commit
695de10: the whole circuit with
vga_core simulated from the extraction of its drawn layout and the other blocks as schematics
with estimated wire capacitors and junction areas, at the five corners of the specification: tt
(1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, resistors and capacitors high) and
ff_cold and ff_hot (1.98 V, -40 and 85 C, low). signoff records such a run as "schematic"
because four of its five blocks are schematics, and notes that only those four had no layout
extracted; the netlist column names the block that was simulated from its extraction. Worst is over the corners, or over the 30 mismatch samples at tt (and at ss_cold for
offset_span and offset_vos_input) for the rows with samples. Rows not met stand in signoff/pending with their reason. Stretch rows gate nothing, and
rows with no limit are the project's own records.

<!-- results: written by `make results` from the last `signoff run`; do not edit by hand -->

| row | limit | unit | tt | worst | where | netlist | status |
|---|---|---|---|---|---|---|---|
| gain_span | at least 30 | dB | 39.76 | 36.13 | ss_hot | vga_core extracted | met |
| gain_max | at least 18 | dB | 27.58 | 21.04 | ff_hot | vga_core extracted | met |
| gain_linearity | at most 1.5 | dB | 0.7175 | 1.386 | ff_cold | vga_core extracted | met |
| bandwidth | at least 1 | MHz | 1.576 | 1.209 | ss_cold | vga_core extracted | met |
| noise | at most 100 | nV/rtHz | 45.1 | 77.68 | ff_hot | vga_core extracted | met |
| thd_max_gain | at most -40 | dB | -72.28 | -70.24 | ss_cold | vga_core extracted | met |
| thd_min_gain | at most -40 | dB | -43.3 | -42.53 | ff_cold | vga_core extracted | met |
| output_cm | at most 50 | mV | 2.012 | 2.602 | ff_hot | vga_core extracted | met |
| power | at most 1 | mW | 0.6482 | 0.6482 | tt | vga_core extracted | met |
| noise_stretch | at most 50 | nV/rtHz | 45.1 | 77.68 | ff_hot | vga_core extracted | missed (stretch) |
| gain_span_stretch | at least 40 | dB | 39.76 | 36.13 | ss_hot | vga_core extracted | missed (stretch) |
| function_tt | at least 30 | dB | 39.85 | 39.85 | tt | vga_core extracted | met |
| function | at least 30 | dB | 39.85 | 36.24 | ss_hot | vga_core extracted | met |
| pm_vtoi_n | at least 45 | deg | 75.51 | 62.39 | ff_cold | vga_core extracted | met |
| pm_vtoi_p | at least 45 | deg | 89.77 | 71.47 | ff_cold | vga_core extracted | met |
| pm_ea_source | at least 45 | deg | 79.25 | 76.3 | ff_cold | vga_core extracted | met |
| pm_ea_drain | at least 45 | deg | 87.51 | 84.75 | ss_cold | vga_core extracted | met |
| pm_boost | at least 45 | deg | 96.51 | 87.08 | ff_hot | vga_core extracted | met |
| pm_cmfb | at least 45 | deg | 61 | 56.17 | ff_cold | vga_core extracted | met |
| output_cm_mismatch | at most 50 | mV |  | 16.76 | tt sample 19 | vga_core extracted | met |
| offset_sigma | none | mV |  | 44.24 | tt, sigma of 30 samples | vga_core extracted | recorded |
| model_agreement | at most 1 | dB | 0.07859 | 0.179 | ss_cold | vga_core extracted | met |
| op_vov | at least 300 | mV | 343.4 | 343.4 | tt | vga_core extracted | met |
| op_t_f | none |  | 0.9947 | 0.9936 to 0.9956 | every corner | vga_core extracted | recorded |
| op_i_m | none | uA | 9.818 | 9.234 to 10.18 | every corner | vga_core extracted | recorded |
| op_amplifier_floor | none | mV | 258.2 | 75.55 to 312.3 | every corner | vga_core extracted | recorded |
| op_vtoi_margin | none | mV | 257.2 | 113.5 to 321.2 | every corner | vga_core extracted | recorded |
| vtoi_span | none | dB | 42.05 | 38.09 to 48.09 | every corner | vga_core extracted | recorded |
| vtoi_linearity | none | dB | 0.6854 | 0.3052 to 1.666 | every corner | vga_core extracted | recorded |
| devices_vth | none | V | 0.4701 | 0.2664 to 0.6913 | every corner | configured | recorded |
| offset_gain_min | none | dB |  | 0.9323 | tt, sigma of 30 samples | vga_core extracted | recorded |
| offset_gain_max | none | dB |  | 1.519 | tt, sigma of 30 samples | vga_core extracted | recorded |
| amp_offset_ea_source | at most 0.7 | mV |  | 0.3515 | tt, sigma of 30 samples | vga_core extracted | met |
| amp_offset_ea_drain | at most 0.7 | mV |  | 0.3289 | tt, sigma of 30 samples | vga_core extracted | met |
| amp_offset_boost_p | at most 1 | mV |  | 0.396 | tt, sigma of 30 samples | vga_core extracted | met |
| amp_offset_boost_n | at most 1 | mV |  | 0.4079 | tt, sigma of 30 samples | vga_core extracted | met |
| amp_offset_systematic | none | mV | 0.06024 | 0.05289 to 0.09211 | every corner | vga_core extracted | recorded |
| pm_boost_tail | at least 45 | deg | 88.93 | 80.16 | ff_hot | vga_core extracted | met |
| cm_loop_gain | at least 40 | dB | 68.94 | 63.13 | ff_hot | vga_core extracted | met |
| offset_span | at least 30 | dB |  | 38.14 | tt sample 8 | vga_core extracted | met |
| offset_vos_input | none | mV |  | 1.339 to 1.734 | every corner | vga_core extracted | recorded |
| offset_vos | at most 60 | mV |  | 44.24 | tt, sigma of 30 samples | vga_core extracted | met |
| op_vov_high | at most 360 | mV | 343.5 | 351.2 | ss_cold | vga_core extracted | met |
| op_vds_min | at least 20 | mV | 17.61 | 13.51 | ff_cold | vga_core extracted | missed |
| op_loop_error | at most 5 | mV | 0.06024 | 0.09211 | ss_cold | vga_core extracted | met |
| op_triode_margin | at least 50 | mV | 104.1 | 57.57 | ss_cold | vga_core extracted | met |
| op_vds_floor | at most 2 | mV | 0.002524 | 0.09234 | ss_cold | vga_core extracted | met |
| vtoi_y | none |  | 0.7317 | 0.657 to 0.8663 | every corner | vga_core extracted | recorded |
| vtoi_kappa | 1.1 to 1.3 |  | 1.16 | 1.135 | ff_hot | vga_core extracted | met |
| model_slope | none | 1/V | 2.421 | 2.078 to 3.187 | every corner | vga_core extracted | recorded |
| model_offset_ratio | none |  | 1.16 | 1.135 to 1.208 | every corner | vga_core extracted | recorded |
| model_gain_constant | none |  | 2.203 | 1.322 to 3.735 | every corner | vga_core extracted | recorded |
| model_pole | none | MHz | 1.577 | 1.4 to 1.753 | every corner | vga_core extracted | recorded |
| model_input_noise | none | nV/rtHz | 45.09 | 22.74 to 77.68 | every corner | vga_core extracted | recorded |
| startup_zero | at most 0.01 | uA | 4.211e-06 | 0.001233 | ff_hot | vga_core extracted | met |
| startup | 0.99 to 1.01 |  | 1 | 1 | ss_cold | vga_core extracted | met |
| pm_bias_servo | at least 45 | deg | 78.49 | 77.68 | ff_cold | vga_core extracted | met |
| pm_bias_follower | at least 45 | deg | 63.07 | 59.25 | ff_cold | vga_core extracted | met |
| gain_slope | none | dB/V | 58.48 | 52.51 to 68.15 | every corner | vga_core extracted | recorded |
| output_cm_low | none | mV | -2.012 | -2.602 to -1.643 | every corner | vga_core extracted | recorded |
| output_cm_high | none | mV | -1.07 | -1.418 to -0.768 | every corner | vga_core extracted | recorded |
| ports_rin | none | kOhm | 220.8 | 189.3 to 251.3 | every corner | vga_core extracted | recorded |
| ports_cin | none | pF | 0.3487 | 0.3358 to 0.3666 | every corner | vga_core extracted | recorded |
| ports_rout_max_gain | none | kOhm | 375.7 | 291.6 to 499.8 | every corner | vga_core extracted | recorded |
| ports_rout_min_gain | none | kOhm | 36.81 | 29.35 to 45.48 | every corner | vga_core extracted | recorded |
| op_i_m_margin | at least 50 | mV | 387.9 | 154.2 | ss_cold | vga_core extracted | met |
| startup_reference_zero | at most 0.01 | uA | 4.482e-06 | 0.001292 | ff_hot | vga_core extracted | met |
| startup_reference | 0.99 to 1.01 |  | 1 | 1 | ss_hot | vga_core extracted | met |
| op_fold_margin | at least 50 | mV | 224.5 | 128.1 | ff_hot | vga_core extracted | met |
| pm_boost_cm | at least 45 | deg | 76.11 | 61.14 | ff_hot | vga_core extracted | met |
| pm_boost_dm | at least 45 | deg | 91.68 | 88.53 | ff_hot | vga_core extracted | met |
| window_span | at least 30 | dB | 39.73 | 36.11 | ss_hot | vga_core extracted | met |
| window_gain_max | at least 18 | dB | 27.58 | 21.01 | ff_hot | vga_core extracted | met |

<!-- end of results -->

![Gain against VCTRL at the five corners](doc/plots/gain_law.png)
![Frequency response at maximum gain at the five corners](doc/plots/response.png)

Both plots are written by `make plots` (measure/plots.py) from fresh runs of the ac and bw
benches, with the extracted core, at the five corners. The datasheet, doc/datasheet.md, gives
the ports, the operating conditions, the electrical characteristics as minimum, typical and
maximum over the corners, the model's parameters at each corner, the noise and output spectra,
a comparison with the reference design, and what changed in the port to SKY130.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |
| VINP, VINN | input | common mode 0.35 V, 400 mVpp differential at most | driven through 1 kOhm per side (the mixer); the triode pair needs the low common mode |
| VCTRL | input | VBIAS +- 350 mV | gain rises with VCTRL |
| VBIAS | input | VDD/2 | centre of the control range and target of the output common mode; loaded by under 1 uA |
| IREF | input | 10 uA into the pin | sunk by an NMOS diode in vga_bias |
| VOUTP, VOUTN | output | common mode VBIAS, 400 mVpp differential | 200 fF per side |

The input common-mode sense puts about 100 kOhm from each input to VCMIN, so the inputs load
the source and any stage before them. The ports bench records the differential impedances at
the five corners; the figures below are from the whole `signoff run` of signoff/albvga.toml that
also wrote the results table above:

| port figure, differential | tt | over the five corners |
|---|---|---|
| input resistance, lowest of VCTRL min, mid and max | 220.8 kOhm | 189.3 (ff_cold) to 251.3 kOhm (ss_hot) |
| input capacitance at 100 kHz, highest of the three | 0.349 pF | 0.336 (ss_hot) to 0.367 pF (ss_cold) |
| output resistance at maximum gain | 375.7 kOhm | 291.6 (ff_hot) to 499.8 kOhm (ss_cold) |
| output resistance at minimum gain | 36.8 kOhm | 29.4 (ff_cold) to 45.5 kOhm (ss_hot) |

### Input common-mode window

The input common mode is 0.35 V. The window bench runs the gain law with it at 0.30 and 0.40 V,
and the rows window_span (at least 30 dB) and window_gain_max (at least 18 dB) hold both at every
corner, so the window that CI guarantees is 0.35 V +- 50 mV. A wider scan, from 0.15 to 0.55 V
in 25 mV steps at both ends of the control range, was run once as a diagnostic deck on the
fourth edition's fold with the former overdrive reference, at the five corners and at ff, 1.62 V,
85 C. Both limits held over the whole scan. The maximum gain moved by less than 0.6 dB except at
ss_cold, where it falls from 35.6 dB to 34.2 dB above 0.45 V as the tail runs short of room. The
scan stopped at 0.15 and 0.55 V, so the edges of the window lie outside them and were not
measured.

## Getting started

You need the tools below. The sign-off tool `signoff` is one of them: this project needs it and
does not contain it. Only a run whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

| tool | where it comes from | version used here | how CI gets it |
|---|---|---|---|
| SKY130 PDK (sky130A) | the machine image, under $PDK_ROOT | as installed in /opt/pdk | already on the machine; .ci/run stops when $PDK_ROOT/sky130A is missing |
| ngspice | the machine image | 45, with KLU | already on the machine; .ci/run stops when it is not on PATH |
| OpenVAF | the machine image | OpenVAF-reloaded (it prints no version number) | as ngspice |
| Magic | the machine image | 8.3.629 | as ngspice |
| netgen | the machine image | 1.5.321 | as ngspice |
| signoff | the machine image | 1.6c | as ngspice |
| GNU make | Debian package make | 4.4.1 | `apt-get install make` in .ci/run |
| Python 3 with venv | the machine image | 3.11.7 | already on the machine |
| numpy, scipy, pytest, matplotlib | PyPI, through requirements.txt | 2.4.6, 1.17.1, 9.2.0, 3.11.2 | `make venv` installs them into build/venv on first use |
| klayout Python module | the machine image's $PYTHON_EXE | 0.30.12 | not needed: only `make layout-plot` uses it, and CI does not run it |

From a fresh clone:

```
make        # draw vga_core, then run the whole circuit from power-up at tt
make test   # draw vga_core, run the measurement tests (pytest), then `signoff run` on each configuration
```

On this project's 8-core machine `make` takes about 2.5 minutes (18 s to draw vga_core and 2 min
11 s for the function bench at tt). `make test` took 25 min 20 s in the CI run of commit 177a092,
with 184 CPU-minutes of simulation; the three sign-off configurations run side by side, and
signoff/albvga.toml alone took 23 minutes of that. On a 2-core machine the same 184 CPU-minutes
need at least 92 minutes. The whole .ci/run of commit 08e5dd0 took 44 min 38 s on an 8-core
machine, with the same benches.

Other targets:

| target | what it does |
|---|---|
| `make layout` | build/layout/vga_core.gds and .mag from layout/vga_core.tcl |
| `make layout-plot` | doc/plots/vga_core_layout.png from the built GDS ($PYTHON_EXE with its klayout module) |
| `make bench BENCH=ac CORNER=ss_cold` | one bench at one corner, with every figure it prints |
| `make bench BENCH=model CORNER=tt` | the stage model fitted at one corner and held against the transistors |
| `make results` | the results table above, from the last `signoff run` |
| `make plots` | doc/plots/gain_law.png, response.png, noise.png and spectrum.png, from fresh runs of the ac, bw, noise and thd benches |
| `make datasheet` | the generated tables of doc/datasheet.md, from the last whole `signoff run` of both configurations |
| `make sweeps` | doc/device_sweeps.md, the device figures that the budgets rest on |
| `make cascade` | doc/cascade.md and doc/plots/cascade.png, two model stages, each loading the other with its ports, coupled through 10 pF and 1.6 MOhm a side at the five corners (not run by CI) |
| `make crossings` | doc/crossings.md, each block's shortest bench, the binding-row benches and the stability bench at the six crossings of supply, temperature and passives (CI judges the binding rows there through signoff/albvga_crossings.toml) |

## Layout

vga_core is one Magic Tcl script, layout/vga_core.tcl. It reads the devices of
cells/vga_core.spice, places the kit's device generators (sky130::*_draw through
magic::gencell, each device in its own guard ring) in rows, and wires them with its own straps:
source, drain and gate risers on metal3 down or up to metal2 tracks in the channel beside each
row, and one metal3 trunk a net at the left, where the ports are labelled. Parallel units can be
drawn as the fingers of one device (A+B+C+D in the script). The MIM capacitors sit in rows under
the devices, their top plates on a metal5 bus and their bottom plates on metal4. VOUTP is drawn
first and VOUTN last in every channel so that the two outputs never run side by side.

The matched groups are placed in common centroid, with a dummy at each end of every row:

| group | devices | pattern |
|---|---|---|
| input pair and replica | XMIP, XMIN, XMIR | two rows, ABBA R ABBA and BAAB R BAAB |
| tails | XMT, XMTR | AAAA R AAAA |
| fold devices | XMFP, XMFN, XMFR | ABBA ABBA R ABBA ABBA |
| removal sinks | XMRP, XMRN, XMRR | two rows, as the input pair |
| signal mirror and MO2 | XMDP, XMDN, XMO2P, XMO2N | mirrored about the row's centre |
| output sources | XMPOP, XMPON, XMCD | two rows, A B C B A and B A C A B, four units a device |
| output sinks (MO1) | XMO1P, XMO1N | ABBA along one row, four units a device |
| common-mode pairs | XMA, XMB | cross-coupled over two rows |

The script fails, and writes no GDS, when a schematic device is not drawn or when the centroids
of any group's classes differ by more than a 5 nm grid step. signoff/vga_core.toml (kind analog)
holds DRC (KLayout and Magic), LVS (netgen) and the extraction on the built GDS, and its own
row, core_gain_max: the maximum gain of the whole circuit around the extracted core, at least
18 dB at every corner. Its run in the CI run of commit 695de10 passed every check (SIGNOFF
PASS) and measured an area of 89,620 um2 (213.2 x 420.4 um), of which the twelve MIM capacitor
units take about 8,300 um2.

![vga_core layout](doc/plots/vga_core_layout.png)

## Model

model/albvga_stage.va is one albvga stage in Verilog-A for OpenVAF. Its ports are those of the
IP less IREF (VDD, VSS, VINP, VINN, VOUTP, VOUTN, VCTRL, VBIAS), and it reads like the circuit's
law:

```
y = a (VCTRL - VBIAS)
F(u, m) = (ln(1 + exp(m u)) / m)^2
c2 = (0.25 + F(1 + y, m_n)) / (0.25 + F(1, m_n))
c1 = (0.15 + F(1 - y, m_p)) / (0.15 + F(1, m_p))
I_C2 / I_C1 = kappa c2 / c1
gm = c2 / (1 + theta (c2 - 1))
go = c1^p
gain = B kappa gm / go
pole = p0 go^s
```

F is the EKV interpolation of a square-law pair, which tends to u^2 for large m, so c2 and c1
are the generator's currents relative to VCTRL = VBIAS with the floor terms as built. The output
passes one pole and a tanh limit at the measured swing, the input carries a white noise, and the
output common mode is VBIAS.

The model carries the ports of the transistors at its corner, so one stage loads another as
albvga does. A resistance and a capacitance sit across the inputs, and each output sits behind
half the differential output resistance, which follows go and so 1 / I_C1 to the power p. The
pole p0 go^s is the one behind the outputs. The bench's 200 fF and the output resistance add a
pole of their own, which the fit takes out of the measured bandwidth at each end.

Every parameter comes from the transistors at the corner under test. The fitted levels are the
nine VCTRL - VBIAS levels from -350 to +350 mV in steps of 87.5 mV.

| parameter | in the model | taken from | levels |
|---|---|---|---|
| a, m_n, m_p | a, inversion_n, inversion_p | the generator's I_C2 / I_C1, by least squares in log | the nine fitted levels |
| kappa (offset ratio) | kappa | I_C2 / I_C1 | VCTRL = VBIAS |
| theta | gm_compression | the stage's Norton transconductance (gain over output resistance) against I_C2 | the nine fitted levels |
| p | ro_exponent | the differential output resistance, from a test current into the outputs at 100 kHz, against I_C1 | the nine fitted levels |
| output resistance | output_resistance | the same, differential | VCTRL = VBIAS |
| input resistance and capacitance | input_resistance, input_capacitance | the differential input impedance at 100 kHz, through the fixture's 1 kOhm a side | VCTRL = VBIAS |
| p0, s | pole, pole_exponent | the -3 dB bandwidth into 200 fF, less the output's own load pole | -350 and +350 mV |
| B (gain constant) | b | the gain at 100 kHz, over kappa and the model's own ports and poles there | VCTRL = VBIAS |
| input noise | input_noise | .noise at 200 kHz, source resistors silent | +350 mV |
| swing | swing | the settled differential output at the end of a transient in which 200 mV of differential DC at the sources ramps in over 20 us from the settled point | +350 mV |

The command bench `model` (measure/model.py) simulates these blocks in one ngspice run of the
whole circuit with the extracted core at the corner under test, fits the parameters
(measure/modelfit.py), compiles the model with openvaf into the run folder and holds it against
the transistors at nine levels that no parameter was fitted on: the eight midpoints between
fitted levels (+-43.75, +-131.25, +-218.75 and +-306.25 mV) and -328.125 mV, a quarter step
above the minimum, where the floor terms bend the law. It prints gain_error_db, the largest
difference between the two gains at 100 kHz over those nine levels, for the model_agreement row
(at most 1.0 dB at every corner). In the `make cascade` run recorded in doc/cascade.md it read
0.079 dB at tt, 0.185 at ss_cold, 0.073 at ss_hot, 0.147 at ff_cold and 0.081 at ff_hot. The
transistors' bandwidth hardly moves over the control range, so the fitted exponent s is near
zero. The model's noise is the density at maximum gain, so it reads low at lower gains.

The bench fails when any operating point behind its figures has not settled (the Verification
section). The swing is read over the last 30 us of its transient, and the bench fails unless the
sources hold the 200 mV there, the output and every held node move by less than 0.1 mV, each
held node sits within 5 mV of its reference, and the output has the input's sign. An operating
point with the inputs' DC altered is not used, because ngspice's transient fallback keeps the
sources' waveform values and so returns the undriven point.

## Verification

Every bench is a plain ngspice deck under benches/ that instantiates albvga, feeds the input
through 1 kOhm per side at 0.35 V common mode and loads each output with 200 fF
(benches/fixture.spice). Measurements are Python under measure/, run by signoff after each
deck, and tested by known-answer cases under tests/.

| bench | analysis | figures |
|---|---|---|
| ac | .ac at 100 kHz, 15 VCTRL points | span_db, gain_max_db, gain_min_db, lin_err_db, slope_db_per_v |
| bw | .ac at maximum gain | bw_mhz |
| noise | .noise at maximum gain, source resistors silent, and the five largest device contributions in its log | vn_in_nv at 200 kHz |
| thd | .tran at 100 kHz, FFT of 5 whole periods after 5 of settling | thd_max_gain_db (400 mVpp out), thd_min_gain_db (400 mVpp in) |
| cm | .tran at 9 VCTRL points, and with 400 mVpp out at maximum gain | cm_err_mv, the worse of the two, and cm_low_mv and cm_high_mv, the signed ends |
| power | .tran at 9 VCTRL points, mean supply current | power_mw |
| stability | .ac loop gain by Tian's method, VCTRL min, mid and max, on a copy of the top level with a series probe at each loop's break point | pm_*_deg, cm_loop_gain_db |
| boost_tail | the same for the tail loop inside each vga_boost | pm_boost_tail_deg |
| function | .tran from a supply ramp in two orders, 100 kHz tone, VCTRL stepped min, mid, max | span_db of the worse order |
| offset | .tran and .ac of one mismatch sample (30 samples, fixed seeds, at tt and at ss_cold) | cm_err_mv, vos_out_mv, vos_in_mv (vos_out_mv over the gain at maximum), span_db, gain at min and max |
| ports | .ac at 10 and 100 kHz, VCTRL min, mid and max, from the sources and from a differential test current into the outputs | rin_kohm, cin_pf, rout_max_gain_kohm, rout_min_gain_kohm, all differential |
| amplifiers | .tran at VCTRL min, mid and max | each amplifier's held node against its reference |
| op | .tran at VCTRL min, mid and max, device table of sense copies held at the core devices' terminal voltages | triode Vov, Vds and margin, the floor of Vds = I_C2 R1 + c, T_F, I_M, amplifier outputs, vtoi margins |
| vtoi | .tran at 15 VCTRL points | I_C2 / I_C1 span, best-line error, the fitted y, and ratio_mid (I_C2 / I_C1 at VCTRL = VBIAS) |
| model | command bench: the blocks on transistors, the fit, and the compiled model at nine unfitted VCTRL levels | gain_error_db and every model parameter |
| startup | .tran from a forced zero-current state | the tracker's current against its settled value |
| devices | .dc device sweeps | Early voltage of the output devices, lvt threshold |
| core_gain | .ac at maximum gain (signoff/vga_core.toml) | core_gain_max_db |

Every bench that takes a figure from .ac or .noise (ac, bw, noise, offset, ports, window,
stability, op and the model's transistor run) saves the operating point of each analysis (`.option keepopinfo`) and
prints S_R - S_REF, D_R - V_T, DP - V_T and DN - V_T there. The measurement fails when any of
them exceeds 5 mV, which no settled loop comes near (the amplifiers' offsets are about 0.4 mV
sigma). Where ngspice's own operating point fails, it falls back to a transient from zero. Its
default of 10 us leaves the replica loops unsettled, so each of these decks sets
`optran 1 1 1 100n 150u 0`, and the .ac then linearises the end of a 150 us transient. The
amplifiers bench, whose figures come from a transient, sets the same fallback, so that no
mismatch sample starts its 20 us from an unsettled point. At
ss_cold, 15 of the 30 offset samples took 29 operating points that way, and the worst held node
stood 1.26 mV off its reference (`signoff sim signoff/albvga.toml offset --corner tt,ss_cold -j 2`).

The offset bench runs its 30 mismatch samples at ss_cold as well as at tt, for offset_span and
offset_vos_input, because the gain constant B runs from 1.29 to 3.71 over the corners and the
output offset grows with it. In the run above the output offset sigma at maximum gain was
47.4 mV at tt and 100.7 mV at ss_cold, and referred to the input through the gain there
2.07 mV and 1.65 mV. offset_vos (at most 60 mV, the plan's output offset budget) is held at tt
alone, so ss_cold's 100.7 mV is recorded here and judged by no row. The smallest span of any sample was
38.25 dB at tt and 43.15 dB at ss_cold.

The op bench reads the triode pair and I_M through sense copies, devices of the bench held by
voltage sources at the terminal voltages of the core's own devices, because the extraction of
the drawn core renumbers its devices.

Three planted faults are [[fault]] entries: tests/faults/boost_inputs_swapped.patch (boost_p's
inputs swapped on the top-level instance line, caught by the op_loop_error row, since boost_p
then leaves DP 34 mV off V_T at tt),
tests/faults/control_copy_missing.patch (one of the eight copies of the control drain diodes
left out of I_C2 in vga_vtoi, which moves the model's offset ratio kappa and is caught by the
vtoi_kappa row) and tests/faults/input_pair_abab.patch (one row of the input pair placed ABAB,
refused by the layout script's centroid check).

signoff/albvga_crossings.toml holds the specification's binding rows of the ac, bw, noise and
thd benches (gain law, bandwidth, noise, THD), the triode overdrive rows, the held-node error and
the amplifier floor at the six crossings of supply, temperature and passives, on the same
netlists and benches as signoff/albvga.toml. The output common mode, the loops, the amplifiers'
offsets, the generator and the start-up are run there by `make crossings` and recorded in
doc/crossings.md, where the output common mode stays within 1.4 to 3.2 mV of VDD/2; the cm bench
is left out of CI there to keep CI's run time within its budget. `make test` runs the three
configurations side by side and prints each log once its run ends.

CI runs .ci/run, which installs the packages it needs, prints signoff/pending and calls
`make test`.

## Open items

signoff/pending lists every figure not met yet and every part of the specification not built
yet, each with its reason. CI prints it with every run. The op_vds_min row (triode Vds of at
least 20 mV at minimum gain) is out of reach after three recorded attempts (doc/attempts/), so it
stays printed as unmet with its best figure, 13.5 mV at ff_cold.

## Documents

| file | contents |
|---|---|
| doc/datasheet.md | the datasheet: design, ports, operating conditions, electrical characteristics, curves, model, and the port to SKY130 |
| doc/design_review.rst | the faults found in the plan, with the run that shows each and its figure |
| doc/failures.md | design failures met on the way, with cause and fix |
| doc/device_sweeps.md | device figures the budgets rest on (generated by `make sweeps`) |
| doc/crossings.md | each block's shortest bench and the binding-row benches at the crossings (generated by `make crossings`) |
| doc/cascade.md | two model stages in cascade at the five corners (generated by `make cascade`) |
