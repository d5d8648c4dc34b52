# op_vds_min, attempt 1

The op_vds_min row asks for at least 20 mV of triode Vds at VCTRL minimum at every corner.

R1 was sunk by the generator's own I_C2 output, y was raised for the hot corners, and the
replica and boost amplifiers were brought to near-zero systematic offset.

| corner | Vds at minimum gain |
|---|---|
| ff_cold | 7.5 mV |
| tt | 10.7 mV |
| ss_hot | 14.8 mV |

Run: op and ac benches on the schematic at the five corners. It cost nothing: the span stayed at
40.9 to 52.5 dB. Vds stayed under 20 mV because I_C2 spans 9 to 14 times over the control range
at the cold corners, while Vds at maximum gain is capped near 190 to 220 mV by the triode margin.
