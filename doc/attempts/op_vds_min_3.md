# op_vds_min, attempt 3

The floor term of I_C2 was kept at 0.25 and that of I_C1 set to 0.15, so that I_C2 at minimum
gain stays as in attempt 2 while the law in dB stays within its linearity limit.

| corner | Vds at minimum gain |
|---|---|
| ff_cold | 13.5 mV |
| ss_cold | 17.1 mV |
| ff_hot | 17.1 mV |
| tt | 17.6 mV |
| ss_hot | 22.7 mV |

Run: op and ac benches on the schematic at the five corners, confirmed by the op and ac benches
of the whole signoff run of signoff/albvga.toml with vga_core extracted, whose figures the
README's results table gave at a5de90a. In that run the span is 36.18 to 45.44 dB, the best-line
error at most 1.386 dB and the maximum gain at least 20.84 dB. This design is kept, and the row
stays open.
Holding y over temperature needs a generator whose unit currents scale as V/R, which is not built.
