# Band at the swing extremes: a wider pair with larger units

A wider pair (44 um, fingers of 5.5 um, in place of 40 um of 5 um) draws more current where the pair is weakest, so
the tank swings more at ss, 1.08 V, 85 C, which also lowers the band there. It was tried with larger bank units. The
method is that of the wider switches: the drawn analog part's extraction with the device sizes edited in its
netlist, run by `signoff sim` of a scratch configuration on 2026-12-25.

| Candidate | L_dm (nH) | band_low, slow_hot_fast_passives (MHz) | band_high, fast_cold_slow_passives (MHz) | Swing, code 7, 1.0 V, slow_hot_fast_passives (Vpp) | Loop gain, slow_cold | Divider error, slow_hot, code 7, 1.0 V |
|---|---|---|---|---|---|---|
| Now (pair 40 um, cmim 4.9 um, varactor 42 um) | 4.53 | 4837.8 | 5169.1 | 2.96 | 2.31 | 0.00027% |
| pair 44 um, cmim 5.2 um, varactor 45 um | 4.30 | 4755.2 | 5152.0 | 2.82 | 2.19 | 36.4% at 4803.5 MHz |
| pair 44 um, cmim 5.3 um, varactor 42 um | 4.25 | 4763.1 | 5198.2 | 2.71 | 2.12 | not run |
| pair 44 um, cmim 5.4 um, varactor 45 um | 4.20 | 4728.3 | 5189.9 | 2.60 | 2.04 | not run |

The span between the edges (band_high over band_low) was 1.083, 1.091 and 1.098 against the 1.083 that the limits
need and 1.069 now, so the last two would cover the band with L_dm set to centre it. Their swing at code 7 was
lower still than that of the first, at which the dividers already miscounted. Not kept.
