# Band at the swing extremes: larger bank units, drawn

Larger bank capacitors (cmim 5.25 um a side in place of 4.9 um, 42 fF in place of 37 fF), a wider varactor (45 um
in 15 fingers in place of 42 um in 14) and L_dm 4.30 nH in place of 4.53 nH, k 0.312. The core was redrawn by its
layout script (DRC and LVS clean for the core and the analog part), extracted with `make pex`, and run with
`signoff sim` of the project's configurations, one bench at one corner, on 2026-12-25. The change was not kept.

| Run | Figure | Now | This attempt |
|---|---|---|---|
| tuning, slow_hot_fast_passives | band_low (MHz, at most 4800) | 4837.8 | 4779.1 |
| tuning, fast_cold_slow_passives | band_high (MHz, at least 5200) | 5169.1 | 5222.7 |
| tuning, fast_cold_slow_passives | code_overlap (MHz) | 29.7 | 19.6 |
| tuning, fast_hot_slow_passives | code_overlap (MHz) | 37.9 | 29.3 |
| tuning, slow_cold_fast_passives | band_low (MHz) | 4781.1 | 4725.6 |
| startup, slow_cold | startup_loop_gain (at least 2) | 2.31 | 2.02 |
| tank, typical | tank_mode_ratio | 0.999 | 1.011 |
| analog, fast_hot_slow_passives | analog_fixed_capacitance (fF) | 180.7 | 186.6 |
| system, typical / slow_cold / fast_hot | function (%) | met | 0.00027 / 0.00027 / 1.6e-13 |
| system of `signoff/hinco_divider.toml`, slow_hot, code 7, tune 1.0 V | function_slow_hot_code7 (%, at most 0.5) | 0.00027 | 99.998 at 4819.6 MHz |

The band was covered at all four crossings of transistors against passives, but the tank at code 7 swings less at
ss, 1.08 V, 85 C (2.55 against 2.96 Vpp at slow_hot_fast_passives, code 7, tune 1.0 V), and the dividers on both
outputs stopped dividing there, so the met row function_slow_hot_code7 was lost. With k 0.302 the mode ratio read
1.000 and band_high at fast_cold_slow_passives fell by 5 MHz (L_dm 4.32 nH, 5205.4 against 5210.4 MHz).
