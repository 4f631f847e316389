# Divider at ss, 1.08 V, 85 C: a third inverter in the buffer

The buffer with a third inverter (1.5 um NMOS, 4 um PMOS) between the self-biased first stage and the output stage,
on the buffer's rail, was simulated as a schematic in place of the drawn buffer inside the analog part's extraction,
awake and kicked, both outputs into TSPC divide-by-2 inputs each driving a kit inverter, over 13 ns, with a scratch
deck that is not kept in the project.

| Point | Tank (MHz) | out_p divider error (%) | out_n divider error (%) | Mean of out_p over vdd |
|---|---|---|---|---|
| ss, 1.08 V, 85 C, code 4, tune 0.6 V | 5125.3 | 0.007 | 26.5 | 0.49 |
| slow_cold, code 2, tune 0.6 V | 5181.5 | 39.7 | 100.2 | 0.43 |

At slow_cold the outputs reached the rails but were high for 0.44 to 0.45 of each period, and the divider on out_n
miscounted at both points. Not kept.
