# Divider at ss, 1.08 V, 85 C: two more inverters on vdd

The buffer with two more inverters (2 um NMOS, 6 um PMOS each) between the first and the output stage, supplied from
vdd rather than the buffer's rail, with the buffer header at 60 um and the enable device at 48 um, was simulated the
same way as the other candidates (a schematic in place of the drawn buffer inside the analog part's extraction, both
dividers with their inverters, scratch deck not kept).

| Point | Tank (MHz) | out_p error (%) | out_n error (%) | Mean of out_p over vdd |
|---|---|---|---|---|
| ss, 1.08 V, 85 C, code 4, tune 0.6 V | 5124.6 | 0.003 | 0.002 | 0.48 |
| ss, 1.08 V, 85 C, code 7, tune 1.0 V | 4898.0 | 0.027 | 0.027 | 0.48 |
| slow_cold, code 2, tune 0.6 V (gmin 1e-15) | 5181.1 | 0.0002 | 0.0001 | 0.52 |

With the project's spice options the awake operating point did not converge at slow_cold (every node NaN at codes 1,
2 and 7). A 50 kOhm resistor across the second added stage let it converge at every corner run, and then out_n
miscounted at ss, 1.08 V, 85 C, code 7, tune 1.0 V (29.2%) and at slow_cold, code 2 (16.9%). Not kept.
