# Band at the swing extremes: wider bank switches with larger units

The bank's loss at code 7 sets both the start-up loop gain and the swing there, so wider switches (55 and 60.5 um in
10 and 11 fingers of 5.5 um, in place of 44 um in 8) were tried with larger units. Each candidate is the drawn
analog part's extraction of the current layout with the device sizes edited in its netlist (not redrawn), run by
`signoff sim` of a scratch configuration at the named corners on 2026-12-25: code 7 at the tune ends at
slow_hot_fast_passives, code 0 and 1 at 1.0 V at fast_cold_slow_passives, the startup bench at slow_cold, and the
system bench at ss, 1.08 V, 85 C, code 7, tune 1.0 V.

| Candidate | L_dm (nH) | band_low, slow_hot_fast_passives (MHz) | band_high, fast_cold_slow_passives (MHz) | Swing, code 7, 1.0 V, slow_hot_fast_passives (Vpp) | Loop gain, slow_cold | Divider error, slow_hot, code 7, 1.0 V |
|---|---|---|---|---|---|---|
| Now (cmim 4.9 um, switch 44 um, varactor 42 um) | 4.53 | 4837.8 | 5169.1 | 2.96 | 2.31 | 0.00027% |
| cmim 5.4 um, switch 55 um, varactor 45 um | 4.20 | 4767.6 | 5220.8 | 2.67 | 2.06 | 100% at 4797.1 MHz |
| cmim 5.25 um, switch 55 um, varactor 45 um | 4.28 | 4788.0 | 5191.2 | 2.82 | 2.16 | 60.3% at 4828.1 MHz |
| cmim 5.5 um, switch 60.5 um, varactor 45 um | 4.15 | 4747.7 | 5213.5 | 2.67 | 2.04 | not run |

The wider switch buys loop gain and swing at code 7 but adds off capacitance at code 0, so the band's span between
the two crossings shrinks. No candidate met both band edges with a swing at which the dividers count. Not kept.
