# Divider at ss, 1.08 V, 85 C: the output stage resized

The output stage's PMOS from 5 to 7.5 um (three fingers) and the enable device from 16 to 24 um, drawn, extracted and
simulated in the project's system bench (`signoff/hinco_divider.toml`), and swept at ss, 1.08 V, 85 C with the
scratch deck of the other candidates (the drawn analog part extracted, awake and kicked, both dividers with their
inverters, 25 ns after 15 ns of settling).

| Point | Tank (MHz) | out_p error (%) | out_n error (%) |
|---|---|---|---|
| code 2, tune 0.2 V (13 ns deck) | 5203.2 | 0.0002 | 0.009 |
| code 6, tune 0.2 V | 4812.0 | 0.0001 | 0.039 |
| code 7, tune 0.6 V | 4849.4 | 0.0001 | 0.052 |
| code 7, tune 0.5 V | 4818.4 | 0.008 | 51.7 |
| code 7, tune 0.45 V | 4802.2 | 0.016 | 44.1 |

In the project's system bench at code 7 and tune 0.5 V the tank runs at 4813.8 MHz and the error is 50.0% (the
`signoff run` of `signoff/hinco_divider.toml` in a clean clone of 89e7b7b).

Kept, because it meets the specification's function row at every corner of `signoff/hinco.toml` and every other
point run. At code 7 below tune 0.6 V the divider on out_n still miscounts, which leaves 4800 MHz to the bottom of
code 6 (about 4812 MHz) without a divided output at this corner.
