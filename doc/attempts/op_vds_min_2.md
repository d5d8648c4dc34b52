# op_vds_min, attempt 2

Both floor terms of the generator, on I_C2 and on I_C1, were raised from 0.125 and 0.1 to 0.25,
which lifts I_C2 at minimum gain and with it the triode Vds.

| corner | Vds at minimum gain |
|---|---|
| ff_cold | 13.5 mV |
| tt | 17.6 mV |
| ss_hot | 22.7 mV |

Run: op and ac benches on the schematic at the five corners. It cost the gain law its linearity:
the best-line error rose to 1.82 dB at ss_cold and 1.61 dB at ff_cold, over the 1.5 dB limit, and
the maximum gain fell to 18.6 dB at ff_hot. It was not kept.
