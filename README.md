# HINCO

HINCO is a 4.8 to 5.2 GHz LC VCO hard macro on IHP SG13G2 for the local oscillator of a duty-cycled IoE radio. It
wakes from power-down to a settled amplitude and frequency in a few nanoseconds, against a 40 ns requirement, so
the radio can sleep between packets. A tail-less sg13_hv cross-coupled NMOS pair drives a pair of coupled coils
whose coupling places the common-mode resonance at twice the oscillation frequency (implicit common-mode
resonance). A 3-bit cmim bank and an inversion-mode varactor pair tune it, a PMOS header gates the centre tap, an
NMOS kick starts the oscillation on release, and a self-biased inverter buffer drives a divider. A SystemVerilog
sequencer, clocked by the reference, runs the wake-up.

The macro's reference for an integrator, with its pins, operating conditions, electrical table and timing, is the
datasheet (`doc/datasheet.md`). The design notes give the reasons for the sizes, and the design review keeps every
finding with the test that covers it. `model/` holds the behavioural model (frequency, amplitude, pushing and
wake-up from a ledger of large-signal block admittances), and `measure/` the benches' measurement code.

```
 vdd --[xhdr]-- ct -------- coils (outside the macro, lumped model) --------     ref_clk rst_n en wait0..3
         ^ core_pd           L1 --+   k = 0.312   +-- L2                                 |
         |              tank_p ---+---------------+--- tank_n                    +---------------+
         |     +-------------+---- xcore ----+-----------+                       |   hinco_seq   |
         |     | pair (hv nmos, cross-coupled)           |                       +---------------+
         |     | bank (3 bit, cmim + hv switches)        <-- code0..2            core_pd buf_pd kick
         |     | varactor pair (hv nmos)                 <-- vtune               buf_en ready
         |     +-----------------------------------------+
         |     xkick on tank_n                           <-- kick
         |     xbuf: cmim divider, self-biased lv inverter, gated stage --> out_p, out_n
         +---- hinco_analog: header, core, kick and buffer drawn and wired as one cell
```

## Getting started

The tools are those of these machines: `signoff`, the project's sign-off command, ngspice 45, Icarus Verilog,
Yosys, KLayout, Magic, Netgen, OpenROAD-flow-scripts in `$FLOW_HOME` and the IHP SG13G2 kit in `$PDK_ROOT`, with
Python 3.11. The Python packages that the project imports are listed in `requirements.txt`, and the commands below
install them first.

The whole macro at typical, from power-down through the sequencer to ready, printing its frequency, divider error
and power (about six minutes):

    make typical

The tests: builds everything from source (the sequencer's gates, every drawn block's GDS and its extraction),
runs pytest, then runs `signoff run` whole on each configuration at once, then prints the open items of
`signoff/pending`:

    make test

The configurations are `signoff/hinco.toml` (every row of the specification and the project's own rows, on the
whole circuit), `signoff/hinco_crossings.toml` (the tuning rows at four crossings of transistors against
passives), `signoff/hinco_divider.toml` (the main function at slow transistors, hot and cold, at the lowest
supply), and the drawn cells' own `signoff/hinco_analog.toml`, `signoff/hinco_core.toml`,
`signoff/hinco_header.toml`, `signoff/hinco_kick.toml` and `signoff/hinco_buffer.toml`. The first three include
`signoff/hinco_circuit.toml`, the circuit's cells, spice options and tuning bench, which is no configuration
itself. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` would mean that
everything that failed is on the pending list.

## Results

Every figure of the three tables comes from the clean-clone CI run of 42914a1 (`.ci/run` with an empty HOME, nothing
else running on the 8 cores), whose `signoff run` of each configuration ran whole. 42914a1 is the last commit that
changed what sign-off reads (cells, benches, measurement code, the model, the layouts, the flow, the configurations
and the pending list); the commits after it change documents and document generators only. Every bench of the circuit
simulates Magic's capacitance extraction of the drawn analog part, the core, header, kick and buffer with the
wiring between them, with the fingers of each transistor merged into one device (design notes, Drawn analog part
and Merged fingers). The coils are a lumped model and the sequencer is RTL or gates, so signoff still words its
verdicts "on the schematic". Corners: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives); the second table's corners are four crossings of transistors against
passives, slow_cold_fast_passives (ss, 1.08 V, -40 C, bcs passives), fast_hot_slow_passives (ff, 1.32 V, 85 C,
wcs passives), slow_hot_fast_passives (ss, 1.08 V, 85 C, bcs passives) and fast_cold_slow_passives (ff, 1.32 V,
-40 C, wcs passives), and the third table's are slow_hot (ss, 1.08 V, 85 C, typical passives) and slow_cold. The phase noise is an estimate: differential and common-mode ISFs from 16 charge injections each
weight the noise of each tank current from `.noise` at 16 bias points along the cycle, with the centre tap free in
small signal (design notes, Phase noise).

<!-- results begin -->
These tables are generated by doc/make_results.py from the clean-clone CI run of 42914a1 (SIGNOFF PASS for signoff/hinco.toml, SIGNOFF PASS for signoff/hinco_core.toml, SIGNOFF PASS for signoff/hinco_header.toml, SIGNOFF PASS for signoff/hinco_kick.toml, SIGNOFF PASS for signoff/hinco_buffer.toml, SIGNOFF PASS for signoff/hinco_analog.toml, SIGNOFF OPEN for signoff/hinco_crossings.toml, SIGNOFF OPEN for signoff/hinco_divider.toml): each configuration's spec/values.csv, with the worst value of each row at each corner (over its code and tune points and its mismatch samples, named beside it). The last column names the drawn blocks that the bench's runs held, as Magic's extraction of their layouts (with each transistor's fingers merged into one device where it says so) unless it says schematic, from the cells files that signoff wrote for them. The analog part (hinco_analog) is the drawn assembly of the core, header, kick and buffer with the wiring between them. The coils are a lumped model, and the sequencer's wires to the analog part are the schematic's estimate.

| Row | Limit | typical | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| band_low | at most 4800 MHz | 4550.6 | 4556.6 | 4574.8 | tuning | analog extracted, fingers merged |
| band_high | at least 5200 MHz | 5410.7 | 5539.2 | 5308.7 | tuning | analog extracted, fingers merged |
| code_overlap | at least 0 MHz | 76.28 | 78.66 | 63.01 | tuning | analog extracted, fingers merged |
| code_overlap_mismatch | at least 0 MHz | 74.73 (worst of 8 samples) |  |  | tuning | analog extracted, fingers merged |
| swing | at least 1.2 Vpp | 4.34 | 3.43 | 5.08 | tuning | analog extracted, fingers merged |
| spread | reported | 4883.6 | 4954.1 | 4859.9 | tuning | analog extracted, fingers merged |
| wake | at most 40 ns | 2.19 (code 7, vtune 0.2) | 3.16 (code 7, vtune 0.2) | 1.80 (code 7, vtune 0.2) | wake | analog extracted, fingers merged |
| wake_fast | at most 20 ns (stretch) | 2.19 (code 7, vtune 0.2) | 3.16 (code 7, vtune 0.2) | 1.80 (code 7, vtune 0.2) | wake | analog extracted, fingers merged |
| wake_mismatch | at most 40 ns | 2.19 (code 7, vtune 0.2; worst of 8 samples) |  |  | wake | analog extracted, fingers merged |
| stress | at most 3.3 V | 2.52 (code 0, vtune 1.0) | 2.22 (code 0, vtune 1.0) | 2.84 (code 0, vtune 1.0) | wake | analog extracted, fingers merged |
| power_down_current | at most 5 uA |  |  | 1.06 | pdown | analog extracted, fingers merged |
| active_power | at most 9 mW | 4.76 |  |  | system | analog extracted, fingers merged |
| function_typical | 4800 to 5200 MHz | 4882.9 |  |  | system | analog extracted, fingers merged |
| function | at most 0.5 % | 0.000271 | 0 | 5.89e-14 | system | analog extracted, fingers merged |
| phase_noise | at most -104 dBc/Hz | -114.0 (code 0, vtune 1.0) | -114.1 (code 0, vtune 1.0) | -114.4 (code 0, vtune 1.0) | pnoise | analog extracted, fingers merged |
| phase_noise_low | at most -110 dBc/Hz (stretch) | -114.0 (code 0, vtune 1.0) | -114.1 (code 0, vtune 1.0) | -114.4 (code 0, vtune 1.0) | pnoise | analog extracted, fingers merged |
| pushing | reported | -550.7 | -1215.0 | -350.5 | pushing | analog extracted, fingers merged |
| model_agreement | at most 1 % | 0.444 | 0.63 | 0.33 | model | model, from block runs of the extracted analog part |
| buffer_startup | at most 40 ns | 6.58 | 6.62 | 6.09 | bufstart | buffer extracted, fingers merged |
| buffer_stability | at least 60 deg | 76.76 | 73.07 | 81.87 | bufloop | buffer extracted, fingers merged |
| sequencer_bench | at most 0 | 0 |  |  | seqbench | RTL |
| sequencer_reset | at most 0 | 0 |  |  | seqreset | synthesised gates |
| sequencer_routing | at most 0 | 0 |  |  | seqflow | routed gates |
| sequencer_setup | at least 0 ns | 1.96 |  |  | seqflow | routed gates |
| sequencer_hold | at least 0 ns | 0.165 |  |  | seqflow | routed gates |
| tank_mode_ratio | 0.95 to 1.05 | 0.999 |  |  | tank | analog extracted, fingers merged |
| tank_mode_ratio_small_signal | reported | 1.91 | 1.91 | 1.88 | tank | analog extracted, fingers merged |
| tank_mode_ratio_code0 | reported | 1.77 | 1.75 | 1.77 | tank | analog extracted, fingers merged |
| tank_mode_ratio_code7 | reported | 2.00 | 2.02 | 1.95 | tank | analog extracted, fingers merged |
| startup_loop_gain | at least 2 | 3.13 | 2.31 | 3.65 | startup | analog extracted, fingers merged |
| startup_loop_gain_code0 | reported | 5.19 | 4.50 | 5.45 | startup | analog extracted, fingers merged |
| coil_q_dm | 11.5 to 12.5 | 12.00 |  |  | tank | analog extracted, fingers merged |
| coil_q_cm | 11.5 to 12.5 | 12.00 |  |  | tank | analog extracted, fingers merged |
| buffer_lv_stress | at most 1.5 V | 1.28 (code 7, vtune 1.0) | 1.23 (code 0, vtune 1.0) | 1.39 (code 0, vtune 0.2) | wake | analog extracted, fingers merged |
| bank_side_settling | at most 10 mV | 6.27 (code 7, vtune 0.2) | 6.32 (code 7, vtune 0.2) | 6.40 (code 7, vtune 0.2) | wake | analog extracted, fingers merged |
| model_band_low | at most 4800 MHz | 4564.9 | 4578.8 | 4588.4 | model | model, from block runs of the extracted analog part |
| model_band_high | at least 5200 MHz | 5434.7 | 5574.0 | 5325.8 | model | model, from block runs of the extracted analog part |
| model_code_overlap | at least 0 MHz | 78.33 | 74.35 | 65.52 | model | model, from block runs of the extracted analog part |
| model_swing_error | reported | 1.10 | 4.38 | 1.14 | model | model, from block runs of the extracted analog part |
| model_pushing | reported | -569.2 | -1137.0 | -364.7 | model | model, from block runs of the extracted analog part |
| model_wake | reported | 2.14 | 3.13 | 1.82 | model | model, from block runs of the extracted analog part |
| sequencer_stale_synchroniser | at most 0 | 0 |  |  | seqstale | RTL |
| analog_fixed_capacitance | at most 182.3 fF | 173.5 | 171.9 | 173.9 | analog | analog extracted |
| core_fixed_capacitance | at most 166 fF | 158.5 | 157.3 | 158.7 | core | core extracted |
| header_drop | at most 79 mV | 56.68 | 34.99 | 68.56 | header | header extracted |
| header_core_current | reported | 3.25 | 1.61 | 5.13 | header | header extracted |
| header_on_resistance | reported | 17.42 | 21.68 | 13.35 | header | header extracted |
| kick_power_down_current | at most 4 uA | 0.00182 | 7.89e-05 | 0.0978 | kick | kick extracted |
| kick_charge | reported | 53.13 | 52.72 | 46.67 | kick | kick extracted |
| buffer_output_edge | at most 48 ps | 29.65 | 42.79 | 25.24 | buffer | buffer extracted |

core_area (reported) is 16303.9 um2, the bounding box of hinco_core. analog_fixed_capacitance (at most 182.3 fF) is 180.7 fF, at fast_hot_slow_passives.

The tuning rows at the crossings of transistors against passives (signoff/hinco_crossings.toml):

| Row | Limit | slow_cold_fast_passives | fast_hot_slow_passives | slow_hot_fast_passives | fast_cold_slow_passives | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| band_low | at most 4800 MHz | 4781.1 | 4369.8 | 4837.8 | 4346.4 | tuning | analog extracted, fingers merged |
| band_high | at least 5200 MHz | 5644.0 | 5218.9 | 5700.7 | 5169.1 | tuning | analog extracted, fingers merged |
| code_overlap | at least 0 MHz | 118.4 | 37.92 | 110.9 | 29.71 | tuning | analog extracted, fingers merged |
| swing | at least 1.2 Vpp | 3.68 | 4.90 | 2.77 | 5.52 | tuning | analog extracted, fingers merged |

The main function at the slow-transistor crossings, each divider driving a kit inverter (signoff/hinco_divider.toml):

| Row | Limit | slow_hot | slow_cold | Bench | Netlist |
|---|---|---|---|---|---|
| function_slow_hot | at most 0.5 % | 0.000285 (code 4, vtune 0.6) |  | system | analog extracted, fingers merged |
| function_slow_hot_code7 | at most 0.5 % | 0.000272 (code 7, vtune 1.0) |  | system | analog extracted, fingers merged |
| function_slow_cold_code2 | at most 0.5 % |  | 7.36e-14 (code 2, vtune 0.6) | system | analog extracted, fingers merged |
| function_slow_hot_code7_low | at most 0.5 % | 50.00 (code 7, vtune 0.5) |  | system | analog extracted, fingers merged |
<!-- results end -->

In that run `signoff run` ended SIGNOFF PASS for six of the eight configurations: every row of `signoff/hinco.toml`
was met and its three planted faults were caught, and the drawn cells' own configurations passed whole (DRC, LVS,
extraction, each cell's row, and the planted layout faults of the analog part, the core and the header).
`signoff/hinco_crossings.toml` ended SIGNOFF OPEN: the band misses an edge at two of its four crossings, band_low
4837.8 MHz at slow_hot_fast_passives and band_high 5169.1 MHz at fast_cold_slow_passives, and every other value of
its rows is met; both are unmet, recorded as out of reach with three attempts' records (`doc/attempts/`) and listed
in `signoff/pending` (design notes, Band at the swing extremes). `signoff/hinco_divider.toml` ended SIGNOFF OPEN:
three of its four rows were met, and function_slow_hot_code7_low (ss, 1.08 V, 85 C, code 7, tune 0.5 V), where the
divider on out_n miscounts, is unmet, recorded and listed in the same way (design notes, Divider input at the slow
corners). The other items of `signoff/pending` are the project's own and no check of that run: a junction rating
that no row holds, and two parts not built yet, the macro's top cell and the band-margin rows.

The startup bench takes the start-up loop gain from the extracted tank alone: one AC run of two whole awake tanks
(codes 0 and 7, tune 0.6 V) in which the analog part's netlist is split into its blocks by their devices'
connections and the pair sits behind its own ammeters. The loop gain is the pair's negative conductance over the
rest of the tank's loss, both real parts of admittances where the tank's susceptance rises through zero (design
notes, Start-up and the header). At code 7 it reads 3.13 at typical, 2.31 at slow_cold and 3.65 at fast_hot in that
run, against a limit of at least 2.

The datasheet (`doc/datasheet.md`) holds further figures of the same run from its run logs: the active power's
split, the phase-noise estimate's parts, pushing and the centre tap's share in it, the wake-up to ready, and the
model against the macro at every code. The tune pin's own source noise is given there apart from the estimate,
because it belongs to the loop that drives vtune.

Outside CI, on 1ef581d: each block's shortest bench at the four crossings of the specification's ranges
(`make crossings`, doc/crossings.md), where every row of those benches is met; of these, the tuning bench's rows at
the two crossings of transistors against passives are now CI rows (second table), with two more such crossings. Also outside CI, the code overlap
of 32 mismatch samples at slow_cold (`make overlap-mismatch`), least 77.7 MHz against 78.7 MHz without mismatch
(design notes, Code overlap under mismatch).

## Blocks

| Block | File | Ports |
|---|---|---|
| Analog part, drawn (140.1 x 236.7 um, 33,162 um2) | `cells/hinco_analog.sp`; layout `layout/hinco_analog.py` | vdd vss core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n tank_p tank_n ct |
| Core, drawn (95.4 x 170.9 um, 16,304 um2) | `cells/hinco_core.sp` with `hinco_pair.sp`, `hinco_bank.sp`, `hinco_varactor.sp`; layout `layout/hinco_core.py` | tank_p tank_n vtune code0 code1 code2 vdd vss |
| Core header, drawn (52.4 x 64.8 um, 3,396 um2) | `cells/hinco_header.sp`; layout `layout/hinco_header.py` | vdd vss ct pd |
| Kick, drawn (31.2 x 11.6 um, 361 um2) | `cells/hinco_kick.sp`; layout `layout/hinco_kick.py` | fire tank other vdd vss |
| Buffer, drawn (47.3 x 41.8 um, 1,976 um2) | `cells/hinco_buffer.sp`; layout `layout/hinco_buffer.py` | tank_p tank_n pd en out_p out_n vdd vss |
| Coils (lumped model, outside the macro) | `cells/hinco_coils.sp` | tank_p tank_n ct |
| Sequencer | `rtl/hinco_seq.sv`, with `cells/hinco_seq_cosim.sp` (d_cosim view) and a gate netlist built by `make seq` | ref_clk rst_n en wait_cycles[3:0], core_pd buf_pd kick buf_en ready |
| Macro | `cells/hinco_top.sp` | vdd vss ref_clk rst_n en wait0 wait1 wait2 wait3 code0 code1 code2 vtune out_p out_n ready tank_p tank_n ct |

The analog part places the drawn core, header, kick and buffer and draws every wire between them: the two tank
nets as mirror images about the core's axis, the centre tap on a short wide strip from the header to its pin, and
the control and code lines on a channel between the kick and the buffer. Its pins are on metal at its edge, the
coil's three terminals (tank_p, tank_n, ct) on TopMetal2 at the top, where coils that land from outside meet them.
Every bench of the circuit simulates Magic's extraction of the analog part with the fingers of each transistor
merged into one device (design notes, Drawn analog part and Merged fingers), and the buffer's own benches its
extraction alone. The kick has a port for the other tank side, where a matching off device keeps the two sides'
capacitance equal. The header has a vss port for its centre-tap decoupling. Each drawn cell passes its own
configuration of kind analog (DRC, LVS, capacitance extraction and one row on the cell alone). The macro's top
cell is not yet drawn: the sequencer's wires to the analog part are the schematic's estimate (`cells/hinco_top.sp`).

| Analog part | Core | Header | Kick | Buffer |
|---|---|---|---|---|
| ![analog part](doc/hinco_analog_layout.png) | ![core](doc/hinco_core_layout.png) | ![header](doc/hinco_header_layout.png) | ![kick](doc/hinco_kick_layout.png) | ![buffer](doc/hinco_buffer_layout.png) |

The pictures are drawn by `make layout-plot` (doc/make_layout_plot.py) from the GDS of this release.

## Sequencer

`en` passes a two-flop synchroniser. The flops take the falling edge of the reference after a kit AND gate, which
passes the clock only while en, either synchroniser flop, or a state other than power-down is high. The third
falling edge after en rises releases both headers and raises kick. ready and buf_en rise on the N-th falling edge
after the release, N = max(wait, 1). The third falling edge after en falls returns every output to power-down,
and rst_n does so at once. `wait` must cover the wake-up time, so N must be at least 40 ns times f_ref (4 at
100 MHz, 2 at 40 MHz).
rst_n must be held low while vdd rises, or pulsed low once vdd is within range, before en is used: the flops take no
defined state at power-up, and until that reset the outputs and the supply current are undefined.

## Benches

Benches are plain ngspice decks in `benches/`, except `pnoise` and `model`, Python commands in `measure/`, and the
sequencer's `seqstale`, `seqbench` and `seqreset` (Icarus runs in `tb/`) and `seqflow` (the kit's stock OpenROAD
flow, `flow/`).
Every whole-circuit bench loads both outputs with a transistor-level TSPC divide-by-2 (`benches/loads/`) on its
own supply, drives digital pins from kit inverters, vtune through 1 kOhm and the reference through 50 Ohm with
1 ns edges. In the system bench each divider drives a kit inverter, and both dividers are judged.

| Bench | What one run is |
|---|---|
| tuning | 17 transients of 12 ns, every code at tune 0.2 and 1.0 V and code 4 at 0.6 V, each started by the kick |
| wake | the whole macro from power-down through the d_cosim sequencer to 62 ns after release |
| system | the whole macro at a 40 MHz reference, 185 ns, at code 4 and tune 0.6 V unless a row sets them (`signoff/hinco_divider.toml`: code 4 and code 7 at ss, 1.08 V, 85 C, code 2 at slow_cold) |
| pdown | the whole macro with the gate-level sequencer at transistor level, 300 ns |
| pnoise | two settle transients of 6 ns (tune and tune + 0.1 V), two ISF transients with differential and common-mode injections taking turns, and four `.noise` runs at each of 16 bias points |
| pushing | two transients of 15 ns |
| bufstart | the buffer at release with a bench tank drive |
| bufloop | one AC run |
| tank | AC runs of the coils and of two macro copies at codes 0, 4 and 7, and a 10 ns transient of the kicked copy |
| startup | one AC run of two whole awake tanks (codes 0 and 7, tune 0.6 V), the analog part split into its blocks, each behind its own ammeters |
| model | the blocks, four decks at a time, in 93 whole-tank transients of 1.2 ns with the differential voltage forced (a preview of each of 11 conditions, then code 4 at tune 0.6 V, codes 0, 1, 2 and 7 and four more tunes at eight amplitudes each, the supply 50 mV either side at five), an AC run of the coils, one kick pulse, then 12 transients of 12 ns of the macro in four decks (every code at tune 0.6 V, codes 0 and 7 at the tune ends) |
| seqstale | the Icarus testbench of runt and short en pulses |
| seqbench | the self-checking Icarus testbench around a reference model: random en, rst_n and wait with a fixed seed, rst_n in every state, the exact ready edge for wait 0, 1 and 15 at 10 and 100 MHz |
| seqreset | Icarus on the synthesised gate netlist with the kit's cell models, every output checked for X or Z after reset |
| seqflow | the stock OpenROAD flow (`flow/config.mk`, `flow/hinco_seq.sdc`) on the project's gate netlist, then OpenSTA at the slow and the fast corner with a 5% derate |
| core (`signoff/hinco_core.toml`) | one AC run of the core alone at codes 0 and 7 |
| header (`signoff/hinco_header.toml`) | one operating point of the header loaded by the coils and the pair |
| kick (`signoff/hinco_kick.toml`) | a power-down transient and a 4 ns transient of one pulse into a held tank node |
| analog (`signoff/hinco_analog.toml`) | one AC run of the analog part at codes 0 and 7 |
| buffer (`signoff/hinco_buffer.toml`) | a 26 ns transient of the buffer driven at 5.2 GHz with 1.6 Vpp a side into two divider inputs |

The runs that `signoff run` made of each bench, and the CPU time of one run, measured on 4608fd5 before the output
stage of the buffer was resized. The table has not been made again for this release, so it does not hold the four
system runs of `signoff/hinco_divider.toml` (1695 s of wall time on two cores in the CI run of the results):

<!-- bench times begin -->
This table is generated by doc/make_bench_times.py. Runs and the longest run's wall time (the span between the first and last file written in its folder) are from the clean-clone CI run of 4608fd5. The planted faults' runs, which signoff makes in folders of their own, are not counted. The CPU time of one run is the user and system time of a `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1` of the same commit in that clone, with its ngspice runs and scripts, over the runs it made, 6 such runs at a time with nothing else running. Every run is one ngspice thread. Runs times the CPU of one run, summed: 16693 s.

| Configuration | Bench | Runs | Longest run (s) | CPU of one run (s) | Corner of the CPU run |
|---|---|---|---|---|---|
| hinco | bufloop | 3 | 1 | 2 | fast_hot |
| hinco | bufstart | 3 | 21 | 13 | fast_hot |
| hinco | model | 3 | 169 | 370 | fast_hot |
| hinco | pdown | 1 | 111 | 141 | fast_hot |
| hinco | pnoise | 12 | 231 | 170 | fast_hot |
| hinco | pushing | 3 | 53 | 43 | fast_hot |
| hinco | seqbench | 1 | 2 | 2 | typical |
| hinco | seqflow | 1 | 62 | 89 | typical |
| hinco | seqreset | 1 | 1 | 2 | typical |
| hinco | seqstale | 1 | 0 | 1 | typical |
| hinco | startup | 3 | 4 | 4 | fast_hot |
| hinco | system | 3 | 298 | 354 | fast_hot |
| hinco | tank | 3 | 79 | 40 | fast_hot |
| hinco | tuning | 11 | 348 | 285 | fast_hot |
| hinco | wake | 44 | 193 | 184 | fast_hot |
| hinco_crossings | tuning | 2 | 354 | 279 | fast_hot_slow_passives |
| hinco_core | core | 3 | 27 | 3 | fast_hot |
| hinco_header | header | 3 | 22 | 2 | fast_hot |
| hinco_kick | kick | 3 | 57 | 12 | fast_hot |
| hinco_buffer | buffer | 3 | 94 | 33 | fast_hot |
| hinco_analog | analog | 4 | 30 | 4 | fast_hot |
<!-- bench times end -->

The tank bench also runs at every corner for its planted fault, and the core bench for its own. Runs of tuning,
wake, system and pdown may take 60 minutes each (`minutes` in `signoff/hinco.toml`). The wake runs end 62 ns after
release, which still leaves the final 20 ns window after the 40 ns limit.

The `ledger` bench (capacitance of every tank block) has no row and is run by the ledger generator of the design
notes.

## Other commands

Every drawn cell's GDS from the kit's PCells and standard cells (`build/layout/hinco_analog.gds` and its four
blocks, one script a cell in `layout/`), and their pictures in `doc/`:

    make layout
    make layout-plot

Magic's extraction of every drawn cell (`signoff extract` with the cell's own configuration, into
`build/extracted`) and the netlists that the circuit's benches simulate, the same with each transistor's fingers
merged into one device by `layout/merge_fingers.py` (`build/pex`); `make test` builds them first:

    make pex

Outside CI, the coupling sweep of the design notes (tank and pnoise benches at five values of k), each block's
shortest bench at the crossings of the specification's ranges (`doc/crossings.md`), the code overlap of 32
mismatch samples at slow_cold (design notes), and the model's pushing and wake-up against the pushing and wake
benches with its wake-up across the supply (design notes, Behavioural model, and the datasheet):

    make mode-sweep
    make crossings
    make overlap-mismatch
    make model-check

The sequencer through the stock OpenROAD flow alone, into `build/flow`:

    make flow

The datasheet's tables and plots, and the results and bench-time tables of this file, from the build folder of a
complete `make test` (CLONE is that project root). The bench times also run every bench once more in CLONE for its
CPU time, so nothing else should run meanwhile:

    make datasheet ROOT=CLONE RUN="the clean-clone CI run of COMMIT"

    python3 doc/make_results.py --root CLONE --run "the clean-clone CI run of COMMIT"

    make bench-times ROOT=CLONE RUN="the clean-clone CI run of COMMIT" JOBS=4

## CI time

The clean-clone CI run of 42914a1 took 4459 s (74 minutes) on 8 cores with nothing else of the project's running:
the spec checks of `signoff/hinco.toml` took 4041 s (31 of 31 items) and its planted faults 344 s, with the other seven
configurations beside it, of which `signoff/hinco_crossings.toml` spent 1547 s on its four tuning runs on three
cores and `signoff/hinco_divider.toml` 1527 s on its four system runs on two. The clean-clone CI run of 94ed252, with
two crossings in place of four, took 5027 s, and that of 4608fd5, before the divider's configuration, 2063 s
(34 minutes); the machine's speed differed between those sessions and was not separated from the added runs. The
wake runs still end 62 ns after release, which leaves the final 20 ns window after the 40 ns limit, and no row,
corner or sample was removed.
