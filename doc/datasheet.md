# HINCO datasheet

HINCO is a 4.8 to 5.2 GHz LC VCO hard macro on IHP SG13G2 for the local oscillator of a duty-cycled radio. It wakes
from power-down to a settled amplitude and frequency within the specification's 40 ns, so the radio can sleep
between packets. A tail-less sg13_hv cross-coupled NMOS pair drives a pair of coupled coils, a 3-bit cmim bank
selects the band and an inversion-mode MOS varactor pair tunes within it. A PMOS header gates the coils' centre tap,
an NMOS kick starts the oscillation on release, and a self-biased inverter buffer on each tank side drives a divider
input. A sequencer clocked by the reference runs the wake-up. The band is not covered at two crossings of
transistors against passives: with slow transistors at 85 C and 1.08 V and fast passives it starts at 4837.8 MHz,
and with fast transistors at -40 C and 1.32 V and slow passives it ends at 5169.1 MHz (README, results; Open items).

The analog part is drawn as one cell, `hinco_analog`, that passes DRC and LVS: the core (the pair, the bank with
its drivers, the varactors and the tune pin's decoupling), the core header, the kick and the buffer, each drawn as a
block of its own, and every wire between them. Every figure below comes from benches that hold the analog part as
Magic's capacitance extraction of its layout, with the fingers of each transistor merged into one device, unless
it is marked otherwise. The coils are a lumped model that lands on the tank_p, tank_n and ct pins from outside, and
the sequencer is RTL with a synthesised gate netlist. The macro's top cell is not drawn yet, so the sequencer's
wires to the analog part are still the schematic's estimate.

| Drawn cell | Size (um) | Area (um2) |
|---|---|---|
| Analog part | 140.1 x 236.7 | 33,162 |
| Core | 95.4 x 170.9 | 16,304 |
| Core header | 52.4 x 64.8 | 3,396 |
| Kick | 31.2 x 11.6 | 361 |
| Buffer | 47.3 x 41.8 | 1,976 |

The sizes are the cells' bounding boxes (design notes, Drawn core, Drawn header, kick and buffer, and Drawn analog
part).

```
                                coils (outside the macro): L1, L2, k
                                  |            |            |
                +-------------- tank_p ------- ct ------- tank_n ---------------+
 vdd ---------->| hinco_analog (drawn)                                          |
 vss ---------->|  hinco_header (lv pmos) on ct                                 |
 code0..2 ----->|  hinco_core: pair, 3-bit bank, varactor pair                 |
 vtune -------->|               (tune pin decoupled inside)                     |
                |  hinco_kick on tank_n                                         |
                |  hinco_buffer: cmim divider, self-biased inverter, gated     |---> out_p
                |                stage, one a side                              |---> out_n
 ref_clk ------>|  hinco_seq: synchroniser, counter, clock gate                |
 rst_n -------->|    core_pd to the header, buf_pd and buf_en to the buffer,   |---> ready
 en ----------->|    kick to the kick                                           |
 wait0..3 ----->|                                                               |
                +---------------------------------------------------------------+
```

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | The macro's only supply, for the core header, the buffer, the bank drivers and the sequencer |
| vss | ground | 0 V | Ground and substrate |
| ref_clk | input | CMOS, 0 to vdd | Reference clock of the sequencer, which acts on its falling edges |
| rst_n | input | CMOS, active low | Asynchronous reset of the sequencer to power-down. Hold it low while vdd rises, or pulse it low once vdd is within range, before en is used. Until then the sequencer's outputs and the supply current are undefined. |
| en | input | CMOS, active high | Wake request, asynchronous to ref_clk. High wakes the macro, low returns it to power-down. |
| wait0 to wait3 | input | CMOS, static | Wake-up wait N in reference cycles, wait0 the LSB. It is read on the release edge, and 0 acts as 1. |
| code0 to code2 | input | CMOS, static | Bank code, code0 the LSB. Code 0 gives the highest band and code 7 the lowest. |
| vtune | input | analog, 0.2 to 1.0 V | Fine tuning. The frequency rises with vtune. The pin is decoupled to vss inside the core by 8.1 pF (design notes, Wake-up). |
| out_p | output | CMOS, 0 to vdd | Buffered tank_p at the oscillation frequency, for one divider input. It is held low until buf_en rises. |
| out_n | output | CMOS, 0 to vdd | Buffered tank_n. It must carry the same load as out_p, so that the tank sees equal loads. With slow transistors at 85 C and 1.08 V it does not clock its divider at code 7 below tune 0.6 V (see below the table). |
| ready | output | CMOS, 0 to vdd | Asserted with the buffer's enable once the programmed wait has passed after release |
| tank_p, tank_n | coil | analog, up to about 2.6 V peak | The two ends of the coils, on TopMetal2 pads at the analog part's top edge, symmetric about its axis |
| ct | coil | analog, near vdd | The coils' centre tap, fed from vdd through the core header, on a TopMetal2 pad between tank_p and tank_n |

Each output clocks one TSPC divide-by-2 input that drives a kit inverter, at every corner and point that was run
except one case. With slow transistors at 85 C and 1.08 V, the divider on out_n miscounts at code 7 below tune 0.6 V, so at
that corner the band from 4800 MHz to the bottom of code 6 (about 4812 MHz) gives no divided output. out_p divides
there. This is an open item, the row function_slow_hot_code7_low (design notes, Divider input at the slow corners).

## Operating conditions

| Condition | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 1.08 | 1.32 | V |
| Temperature | -40 | 85 | C |
| Tune voltage vtune | 0.2 | 1.0 | V |
| Bank code | 0 | 7 | |
| Wait N | 1 | 15 | reference cycles |

The supply, temperature and tune ranges are the specification's. Every whole-circuit bench drives vtune through
1 kOhm, the digital pins from kit inverters and ref_clk through 50 Ohm with 1 ns edges. Each output is loaded with a
transistor-level TSPC divide-by-2 input on its own supply, and each divider drives a kit inverter, so the power
figures hold the macro's vdd alone. The
whole circuit has been simulated with a reference of 40 MHz (system bench, wait = 2) and 100 MHz (wake and pdown
benches, wait = 4). The sequencer's own testbench runs the RTL at 10 and 100 MHz, and its routed gates are timed at
100 MHz. No other reference frequency has been run.

The coils are not part of the drawn macro. The benches use the coils' lumped model, which coils placed by an
integrator must match:

| Coil parameter | Value | Source |
|---|---|---|
| Differential inductance between tank_p and tank_n | 4.53 nH | design notes, Tank |
| Coupling k | 0.312 | design notes, Choice of k |
| Q in both modes | 12 | the specification |

k places the common-mode resonance at twice the oscillation frequency at code 4 and tune 0.6 V (implicit
common-mode resonance), and it was set with every drawn block extracted.

## Electrical characteristics

<!-- electrical begin -->
This section is generated by doc/make_datasheet.py from spec/values.csv of signoff/hinco.toml in the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml). Min and max are taken over every corner, code and tune point and mismatch sample of the row, with the place named beside them. Typ is the typical corner without mismatch, and where a row is judged at several code and tune points it is the worst of them, named beside it. The last column names the drawn blocks that the bench held, as Magic's extraction of their layouts (with each transistor's fingers merged into one device where it says so) unless it says schematic; the coils are a lumped model. A figure of the model comes from the behavioural model, whose parameters the model bench takes from block runs at the same corner with the drawn analog part extracted; model_agreement compares it with that bench's own runs of the macro.

| Corner | Process | Supply (V) | Temperature (C) | Passives (res, cap, hbt) |
|---|---|---|---|---|
| typical | tt | 1.20 | 27 | typical |
| slow_cold | ss | 1.08 | -40 | wcs |
| fast_hot | ff | 1.32 | 85 | bcs |

| Row | Parameter | Min | Typ | Max | Unit | Limit | Covers | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| band_low | Lowest frequency reached (highest code, tune 0.2 V) | 4550.6 (typical) | 4550.6 | 4574.8 (fast_hot) | MHz | at most 4800 | every corner | tuning | analog extracted, fingers merged |
| band_high | Highest frequency reached (code 0, tune 1.0 V) | 5308.7 (fast_hot) | 5410.7 | 5539.2 (slow_cold) | MHz | at least 5200 | every corner | tuning | analog extracted, fingers merged |
| code_overlap | Least overlap of the tuning ranges of adjacent codes | 63.01 (fast_hot) | 76.28 | 78.66 (slow_cold) | MHz | at least 0 | every corner | tuning | analog extracted, fingers merged |
| code_overlap_mismatch | Least overlap of adjacent codes, every mismatch sample | 74.73 (typical, sample 5) | n/a | 78.03 (typical, sample 7) | MHz | at least 0 | typical, 8 mismatch samples | tuning | analog extracted, fingers merged |
| swing | Least differential tank swing over codes and tune ends | 3.43 (slow_cold) | 4.34 | 5.08 (fast_hot) | Vpp | at least 1.2 | every corner | tuning | analog extracted, fingers merged |
| spread | Frequency at code 4 and tune 0.6 V, before band selection (reported) | 4859.9 (fast_hot) | 4883.6 | 4954.1 (slow_cold) | MHz | reported | every corner | tuning | analog extracted, fingers merged |
| wake, wake_fast | Header release to 90% of final amplitude with frequency within 0.5% of settled | 1.66 (fast_hot, code 0, vtune 1.0) | 2.19 (code 7, vtune 0.2) | 3.16 (slow_cold, code 7, vtune 0.2) | ns | at most 40, stretch at most 20 | every corner, 4 code and tune points | wake | analog extracted, fingers merged |
| wake_mismatch | Wake-up, every mismatch sample | 1.81 (typical, code 0, vtune 0.2, sample 4) | n/a | 2.19 (typical, code 7, vtune 0.2, sample 5) | ns | at most 40 | typical, 4 code and tune points, 8 mismatch samples | wake | analog extracted, fingers merged |
| stress | Largest voltage across any two terminals of any tank device, from release to steady state | 1.85 (slow_cold, code 7, vtune 0.2) | 2.52 (code 0, vtune 1.0) | 2.84 (fast_hot, code 0, vtune 1.0) | V | at most 3.3 | every corner, 4 code and tune points | wake | analog extracted, fingers merged |
| power_down_current | Supply current of the whole macro in power-down, from a transient | 1.06 | n/a | 1.06 | uA | at most 5 | fast_hot | pdown | analog extracted, fingers merged |
| active_power | Core plus buffer power after ready, code 4, tune 0.6 V | 4.76 | 4.76 | 4.76 | mW | at most 9 | typical | system | analog extracted, fingers merged |
| function_typical | Buffer output frequency after ready, code 4, tune 0.6 V | 4882.9 | 4882.9 | 4882.9 | MHz | 4800 to 5200 | typical | system | analog extracted, fingers merged |
| function | Divider output, doubled, against the tank frequency after ready | 0 (slow_cold) | 0.000271 | 0.000271 (typical) | % | at most 0.5 | every corner | system | analog extracted, fingers merged |
| phase_noise, phase_noise_low | Phase noise at 1 MHz offset (estimate) | -117.9 (fast_hot, code 7, vtune 0.2) | -114.0 (code 0, vtune 1.0) | -114.0 (typical, code 0, vtune 1.0) | dBc/Hz | at most -104, stretch at most -110 | every corner, 4 code and tune points | pnoise | analog extracted, fingers merged |
| pushing | Frequency pushing at code 4, tune 0.6 V (reported) | -1215.0 (slow_cold) | -550.7 | -350.5 (fast_hot) | MHz/V | reported | every corner | pushing | analog extracted, fingers merged |
| model_agreement | Largest frequency error of the model against the transistors, every code, same corner | 0.33 (fast_hot) | 0.444 | 0.63 (slow_cold) | % | at most 1 | every corner | model | model, from block runs of the extracted analog part |
| buffer_startup | Buffer input bias within 10 mV of its final value after the header release | 6.09 (fast_hot) | 6.58 | 6.62 (slow_cold) | ns | at most 40 | every corner | bufstart | buffer extracted, fingers merged |
| buffer_stability | Phase margin of the buffer's resistive feedback loop | 73.07 (slow_cold) | 76.76 | 81.87 (fast_hot) | deg | at least 60 | every corner | bufloop | buffer extracted, fingers merged |
| sequencer_bench | Mismatches of the self-checking bench around the model | 0 | 0 | 0 |  | at most 0 | typical | seqbench | RTL |
| sequencer_reset | Outputs still unknown after reset in Icarus | 0 | 0 | 0 |  | at most 0 | typical | seqreset | synthesised gates |
| sequencer_routing | Violations left after detailed routing | 0 | 0 | 0 |  | at most 0 | typical | seqflow | routed gates |
| sequencer_setup | Worst setup slack at the slow corner | 1.96 | 1.96 | 1.96 | ns | at least 0 | typical | seqflow | routed gates |
| sequencer_hold | Worst hold slack at the fast corner | 0.165 | 0.165 | 0.165 | ns | at least 0 | typical | seqflow | routed gates |
| core_area | Area of the drawn core (reported) | n/a | 16303.9 | n/a | um2 | reported | the bounding box of hinco_core | hinco_core | drawn layout |
| buffer_lv_stress | Largest gate-source voltage of the buffer's lv devices, from release to steady state | 1.21 (slow_cold, code 7, vtune 1.0) | 1.28 (code 7, vtune 1.0) | 1.39 (fast_hot, code 0, vtune 0.2) | V | at most 1.5 | every corner, 4 code and tune points | wake | analog extracted, fingers merged |
| model_band_low | Lowest frequency of the model, every code at the tune ends | 4564.9 (typical) | 4564.9 | 4588.4 (fast_hot) | MHz | at most 4800 | every corner | model | model, from block runs of the extracted analog part |
| model_band_high | Highest frequency of the model, every code at the tune ends | 5325.8 (fast_hot) | 5434.7 | 5574.0 (slow_cold) | MHz | at least 5200 | every corner | model | model, from block runs of the extracted analog part |
| model_code_overlap | Least overlap of adjacent codes in the model | 65.52 (fast_hot) | 78.33 | 78.33 (typical) | MHz | at least 0 | every corner | model | model, from block runs of the extracted analog part |
| model_swing_error | Largest error of the model's swing against the transistors' over the codes (reported) | 1.10 (typical) | 1.10 | 4.38 (slow_cold) | % | reported | every corner | model | model, from block runs of the extracted analog part |
| model_pushing | Pushing from the model at code 4, tune 0.6 V (reported) | -1137.0 (slow_cold) | -569.2 | -364.7 (fast_hot) | MHz/V | reported | every corner | model | model, from block runs of the extracted analog part |
| model_wake | Release to 90% of the settled amplitude on the model's envelope, slowest of codes 0 and 7 at the tune ends (reported) | 1.82 (fast_hot) | 2.14 | 3.13 (slow_cold) | ns | reported | every corner | model | model, from block runs of the extracted analog part |
<!-- electrical end -->

## Frequency against tune voltage

<!-- model plot begin -->
![Frequency against tune voltage](datasheet_tuning.png)

This section and its plot are generated by doc/make_datasheet.py and doc/make_datasheet_plots.py from the model bench's runs in the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml). The lines come from the behavioural model at nine tune voltages for every code, with its parameters from that bench's block runs at the same corner (design notes, Behavioural model). The points are the same bench's runs of the whole macro with the drawn analog part extracted, every code at tune 0.6 V and codes 0 and 7 at the tune ends, and the dashed lines the band limits. The model's swing is twice its fundamental amplitude, the runs' the peak-to-peak differential swing.

| Corner | Largest frequency error (%) | At | Swing error (%) | L_dm at code 4 (nH) | C at code 4 (fF) |
|---|---|---|---|---|---|
| typical | 0.44 | code 0, tune 1.0 V | 1.1 | 4.563 | 231.5 |
| slow_cold | 0.63 | code 0, tune 1.0 V | 4.4 | 4.562 | 224.9 |
| fast_hot | 0.33 | code 7, tune 1.0 V | 1.1 | 4.563 | 233.9 |
<!-- model plot end -->

## Wake-up and the sequencer

After rst_n has been low once, en low holds the macro in power-down. Both headers are off, buf_en and ready are low
and out_p and out_n are held low. The sequencer's clock passes a kit AND gate that is enabled only while en, either synchroniser flop or a state
other than power-down is high, so no flop toggles in power-down while ref_clk runs.

en passes a two-flop synchroniser, and every flop takes the falling edge of the gated clock. On the third falling
edge after en rises, core_pd and buf_pd fall, which releases both headers, and kick rises. That edge is the release.
On the N-th falling edge after it, with N = max(wait, 1), buf_en and ready rise together and kick falls. The outputs
stay low up to that edge, so the divider sees no edges while the oscillation settles.

| Event | Falling edge of ref_clk | Outputs |
|---|---|---|
| en rises | first edge after it, into the first synchroniser flop | no change |
| Release | third edge after en rises | core_pd and buf_pd low, kick high |
| Ready | N-th edge after the release, N = max(wait, 1) | buf_en and ready high, kick low |
| en falls | third edge after en falls | every output at its power-down level |
| rst_n low | none, asynchronous | every output at its power-down level at once |

The wait must cover the wake-up time, so N must be at least 40 ns times f_ref (4 at 100 MHz, 2 at 40 MHz). The rule
takes the specification's wake-up limit rather than the simulated wake-up time, which is shorter at every corner.
After en falls the macro keeps oscillating for two to three reference periods, until the third falling edge.

The sequencer is verified by three benches, each a row of the electrical table. seqbench compares every output on
every reference edge with a reference model over random sequences of en, rst_n and wait with a fixed seed, rst_n
in every state, en toggling during a wake-up, runt and short en pulses, and the exact ready edge for wait 0, 1 and
15 at 10 and 100 MHz. seqreset runs the synthesised gate netlist with the kit's cell models and counts every output
still unknown after reset. seqflow places and routes the same netlist with the kit's stock OpenROAD flow and times
it at the slow and the fast corner with a 5% derate. The outputs are constrained to settle 2 ns before the rising
edge that follows their falling launch edge.

<!-- wake begin -->
This section is generated by doc/make_datasheet.py from the wake bench's figures (100 MHz reference, wait = 4) and the system bench's run logs in the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml), on the analog extracted, fingers merged.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Wake-up at the slowest point (ns) | 2.19 (code 7, vtune 0.2) | 3.16 (code 7, vtune 0.2) | 1.80 (code 7, vtune 0.2) |
| Release to ready, 40 MHz reference, wait = 2 (ns) | 49.91 | 49.89 | 49.93 |

![Wake-up from release to ready](datasheet_wake.png)

The plot is drawn by doc/make_datasheet_plots.py from the wake run at slow_cold, code 7, vtune 0.2, the slowest point of the run, on the analog extracted, fingers merged. It runs from the fall of core_pd to the rise of buf_en, which rises with ready. The upper panel shows the differential tank voltage with the envelope of each cycle's swing, and the lower one each cycle's frequency with the 0.5% window about the settled value. The line marked wake is the bench's own figure.
<!-- wake end -->

### Wake-up across the supply

<!-- model supply begin -->
This section is generated by doc/make_model_check.py from the behavioural model, with its parameters from the model bench's block runs at typical process and 27 C at each supply (corners of doc/model_supply.toml), on d2b0f80. The wake-up is the model's envelope from release to 90% of the settled amplitude; it leaves out the settling of the frequency, which the wake bench judges as well.

| Supply (V) | Slowest wake-up, model (ns) | At | Model against transistors, largest error (%) |
|---|---|---|---|
| 1.08 | 3.10 | code 7, tune 0.2 V | 0.58 |
| 1.14 | 2.65 | code 7, tune 0.2 V | 0.53 |
| 1.20 | 2.35 | code 7, tune 0.2 V | 0.50 |
| 1.26 | 2.13 | code 7, tune 0.2 V | 0.45 |
| 1.32 | 1.96 | code 7, tune 0.2 V | 0.39 |
<!-- model supply end -->

## Power

The power-down current in the electrical table is measured at fast_hot by the pdown bench, with the sequencer as
its synthesised gate netlist at transistor level and the reference running at 100 MHz, so the logic's leakage and
any clocked current are counted. Active power is read from vdd after ready and is split by the current of the core
header.

<!-- power begin -->
This section is generated by doc/make_datasheet.py from the system bench's run logs in the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml), at code 4 and tune 0.6 V after ready, on the analog extracted, fingers merged. The macro's power is read from vdd alone, because the divider loads have their own supply. The row active_power holds the typical corner only.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Active power from vdd (mW) | 4.76 | 3.59 | 6.16 |
| Core, through its header (mW) | 3.93 | 2.97 | 5.08 |
| Buffer, bank drivers and logic (mW) | 0.832 | 0.618 | 1.08 |
| Output frequency (MHz) | 4882.9 | 4953.7 | 4860.2 |
<!-- power end -->

## Phase noise

The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. The pnoise bench weights the noise that `.noise` gives at 16 bias points along a settled cycle by a
differential and a common-mode ISF, each from 16 charge injections, with the centre tap free in small signal
(design notes, Phase noise). It simulates the 1 MHz offset alone. The noise of the source that drives vtune
(1 kOhm in the benches) is kept out of the row and given apart, because it belongs to the loop that drives vtune.

<!-- phase noise begin -->
This section is generated by doc/make_datasheet.py from the pnoise bench's runs in the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml), on the analog extracted, fingers merged, at the worst of the four code and tune points of each corner. The white and flicker parts are recomputed from each run's table of ISFs and noise at the bias points, and they add up to the printed figure. The differential, common-mode and cross parts add up in the same way.

| Worst point | typical, code 0, vtune 1.0 | slow_cold, code 0, vtune 1.0 | fast_hot, code 0, vtune 1.0 |
|---|---|---|---|
| L(1 MHz), the row's figure (dBc/Hz) | -114.0 | -114.1 | -114.4 |
| White part (dBc/Hz) | -116.4 | -116.1 | -117.0 |
| Flicker part (dBc/Hz) | -117.7 | -118.5 | -118.0 |
| Differential part (dBc/Hz) | -116.8 | -115.8 | -117.7 |
| Common-mode part (dBc/Hz) | -114.0 | -114.1 | -114.6 |
| Cross term, share of the total | -0.526 | -0.681 | -0.429 |
| Coil's own loss alone (dBc/Hz) | -126.3 | -126.1 | -126.6 |
| Estimate over the coil alone (dB) | 12.27 | 11.99 | 12.18 |
| K_vco (MHz/V) | 274.4 | 254.9 | 246.8 |
| Tune pin's 1 kOhm source, apart (dBc/Hz) | -122.1 | -123.8 | -122.2 |

![Phase-noise estimate against offset](datasheet_phase_noise.png)

The plot is drawn by doc/make_datasheet_plots.py from the pnoise run at typical, code 0, vtune 1.0, the worst point of the run, on the analog extracted, fingers merged. Only the 1 MHz offset is simulated. The curve scales the white part as 1/f^2 and the flicker part as 1/f^3 from there, so it is an extrapolation of the estimate, not a simulated spectrum.
<!-- phase noise end -->

## Pushing

Pushing is large because the varactors see V_ct - vtune and the centre tap V_ct follows the supply through the
header (design notes, Pushing, and the design review, R-5). A rise of vdd acts on the varactors as a fall of vtune,
so the frequency falls. Supply noise and ripple therefore reach the frequency through the pushing figure, and the
loop that drives vtune must hold them. The table gives the supply rejection that a regulated centre tap would need
to bring the pushing down to the design notes' example figure. The regulator's own noise would then set the
common-mode part of the phase noise, which the header's flicker sets today.

<!-- pushing begin -->
This section is generated by doc/make_datasheet.py from the pushing bench's run logs in the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml), at code 4 and tune 0.6 V with vdd 50 mV either side of each corner's supply, on the analog extracted, fingers merged. The last two lines are what a regulated centre tap would need for the pushing of the first line to fall to 100 MHz/V with the frequency per centre-tap volt unchanged.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Pushing (MHz/V) | -550.7 | -1215.0 | -350.5 |
| Centre tap per supply volt (V/V) | 0.981 | 1.00 | 0.978 |
| Frequency per centre-tap volt (MHz/V) | -561.6 | -1213.4 | -358.4 |
| Centre tap per supply volt for 100 MHz/V (V/V) | 0.178 | 0.0824 | 0.279 |
| Supply rejection of the centre tap for 100 MHz/V (dB) | 14.99 | 21.68 | 11.09 |
<!-- pushing end -->

## Device stress

| Devices | Row | Limit of the row | Kit model maximum |
|---|---|---|---|
| hv devices on the tank (pair, bank switches, varactors, kick) | stress | 3.3 V across any two terminals (the specification) | VGS, VGD, VGB and VDS 3.0 V, VDB and VSB 1.6 V |
| lv devices of the buffer | buffer_lv_stress | 1.5 V gate-source (project row) | 1.6 V between any two terminals |

The largest simulated values are in the electrical table. The kit's model cards check their maxima only when their
SOA switch is set, which it is not by default, so no run reports a violation of them. The design budgets the tank's
hv devices to the 3.0 V of the model cards, below the specification's 3.3 V, and the buffer's lv gates to 1.5 V,
below the model cards' 1.6 V.

The same hv model cards list VDB and VSB maxima of 1.6 V. The pair's drains are the tank nodes and its bulk is vss,
so its drain-to-bulk voltage reaches the drains' peak, near twice the centre-tap voltage (design notes, Centre tap,
swing and power), which is above 1.6 V. The stress row holds the drain-to-bulk voltage to 3.3 V with every other
terminal pair, and no bench reports it apart. The core header is an lv PMOS whose terminals are among the stress
row's pairs, so they are held to 3.3 V and not to the lv devices' 1.6 V.

## Open items

<!-- open items begin -->
This section is generated by doc/make_datasheet.py from signoff/pending and the reports in the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml).

| Item | State in that run |
|---|---|
| hv_junction_rating | not judged: the kit's sg13_hv model cards list VDB_MAX and VSB_MAX of 1.6 V (their SOA check is off by default), and the pair's drains, on the tank, reach about 2 V_ct above vss; no row holds a junction rating, and the specification's row of 3.3 V across any two terminals is met |
| hinco_top_layout | not built: the macro's top cell (the analog part with the routed sequencer, the supplies as straps, every pin on metal at its edge), its LEF and symbol; the wires from the sequencer to the analog part are still the schematic's estimates in cells/hinco_top.sp |
| band_margin | not built: project rows holding the band's edges 100 MHz beyond the specification's at every corner and every crossing of transistors against passives; two of those crossings miss the specification's edges now (the two rows below, design review G-1) |
| hinco_divider:spec:function_slow_hot_code7_low | unmet: at ss, 1.08 V, 85 C the divider on out_n miscounts at code 7 below tune 0.6 V (50.0% at 4813.8 MHz at tune 0.5 V in the system bench, README results), so from 4800 MHz to the bottom of code 6 (about 4812 MHz) the divider is not clocked; out_p divides there, out_n carries about 2 fF more channel wiring, and the lv inverters have a large-signal gain near 1 at this corner (design notes, Divider input at the slow corners) |
| hinco_crossings:spec:band_low | unmet: 4837.8 MHz at slow_hot_fast_passives (ss, 1.08 V, 85 C, bcs passives; code 7, tune 0.2 V; tuning bench, README results), against at most 4800; the weakest pair swings least there, so the tank's large-signal capacitance is least and the band highest; a span wide enough for both crossings lowers the swing at code 7 at ss, 1.08 V, 85 C, where the dividers then stop and function_slow_hot_code7 would be lost (design notes, Band at the swing extremes) |
| hinco_crossings:spec:band_high | unmet: 5169.1 MHz at fast_cold_slow_passives (ff, 1.32 V, -40 C, wcs passives; code 0, tune 1.0 V; tuning bench, README results), against at least 5200; the strongest pair swings most there, so the band is lowest; limited as band_low (design notes, Band at the swing extremes) |

Every check that failed in that run is on the list.
<!-- open items end -->

Beyond that list, the following has not been measured or is an estimate:

- Phase noise is an estimate from `.noise` and measured ISFs, at 1 MHz offset only.
- Mismatch is run in CI at typical only, with 8 samples for the code overlap and the wake-up. The code overlap of
  32 samples at slow_cold was run once outside CI (design notes, Code overlap under mismatch).
- At four crossings of transistors against passives (slow transistors, cold or hot, with fast passives, fast
  transistors, hot or cold, with slow passives) the tuning bench's band, overlap and swing are CI rows
  (`signoff/hinco_crossings.toml`); the band misses an edge at the hot slow and the cold fast one. Each
  block's shortest bench was run at the four crossings of the specification's ranges once outside CI on 1ef581d,
  with every row of those benches met (design notes, Crossings); the other benches have not been run there.
- The drain-to-bulk and source-to-bulk maxima of the hv model cards and the lv rating of the core header are not
  held by any row (see Device stress).
- The coils are a lumped model with the stated Q. No drawn inductor has been simulated.
- The divider inputs are judged by the system bench at the corners and points of `signoff/hinco.toml` and
  `signoff/hinco_divider.toml`. A scratch sweep outside CI covered the band at ss, 1.08 V, 85 C and the band's top
  at slow_cold (design notes, Divider input at the slow corners). Fast transistors at -40 C and 1.32 V were run at
  two points in the same way, and no other crossing of supply and temperature.
