# HINCO

HINCO is a 4.8 to 5.2 GHz LC VCO hard macro on IHP SG13G2 for the local oscillator of a duty-cycled IoE radio. It
wakes from power-down to a settled amplitude and frequency in a few nanoseconds, against a 40 ns requirement, so
the radio can sleep between packets. A tail-less sg13_hv cross-coupled NMOS pair drives a pair of coupled coils
whose coupling places the common-mode resonance at twice the oscillation frequency (implicit common-mode
resonance). A 3-bit cmim bank and an inversion-mode varactor pair tune it, a PMOS header gates the centre tap, an
NMOS kick starts the oscillation on release, and a self-biased inverter buffer drives a divider. A SystemVerilog
sequencer, clocked by the reference, runs the wake-up.

```
 vdd --[hinco_header]-- ct --+--------------+             ref_clk rst_n en wait0..3
          ^ core_pd          | hinco_coils  |                       |
          |             L1 --+  k = 0.299   +-- L2            +-------------+  core_pd buf_pd
          |            tank_p -------------- tank_n           |  hinco_seq  |  kick buf_en ready
          |     +-------+------ hinco_core ----+-------+      +-------------+
          |     | pair (hv nmos, cross-coupled)        |
          |     | bank (3 bit, cmim + hv switches)     <-- code0..2
          |     | varactor pair (hv nmos)              <-- vtune (local decoupling)
          |     +--------------------------------------+
          |     hinco_kick on tank_n                   <-- kick
          |     hinco_buffer: cmim divider, self-biased lv inverter, gated stage --> out_p, out_n
```

## Results

The figures of this table were made with L_dm at 4.5 nH. The coils now hold 4.57 nH, which lowers the band by
about 0.7% (design notes, Crossings); these figures have not been run again at 4.57 nH, and the table's
frequencies stand about 0.7% high until they are. The crossings' figures in doc/crossings.md are at 4.57 nH.

Every figure below simulates the core (pair, bank, varactors and their decoupling) as Magic's capacitance
extraction of the drawn layout. The coils, header, kick, buffer and sequencer stay schematic, so signoff prints
"on the schematic" for these benches. The tuning figures and the wake figures at typical and slow_cold come from
`signoff run signoff/hinco.toml -j 6` on this release, which was stopped after its tuning runs and its first 14 wake
runs to free the machine; the others from `signoff sim` runs of the named bench at the named corner, without
mismatch. Corners: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff,
1.32 V, 85 C, bcs passives). The phase noise is an estimate: differential and common-mode ISFs from 16 charge
injections each, weighting the noise of each tank current from `.noise` at 16 bias points along the cycle, with the
centre tap free in small signal (design notes, Phase noise). Of the mismatch rows, the 8 tuning samples at typical
ran in that `signoff run` (least overlap 76.2 MHz); the wake samples run in CI's `signoff run`, and their figures
are in its report.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| band_low, lowest frequency | at most 4800 MHz | 4573 | 4576 | 4600 | tuning |
| band_high, highest frequency | at least 5200 MHz | 5468 | 5600 | 5364 | tuning |
| code_overlap, least overlap of adjacent codes | at least 0 MHz | 77 | 79 | 62 | tuning |
| swing, least differential swing | at least 1.2 Vpp | 4.34 | 3.40 | 5.10 | tuning |
| spread, code 4 at tune 0.6 V | reported | 4916 MHz | 4988 MHz | 4894 MHz | tuning |
| wake, release to settled (worst of codes 0, 7 and tune 0.2, 1.0 V) | at most 40 ns (20 stretch) | 2.9 | 6.9 | 2.2 | wake |
| stress, largest voltage across a tank device | at most 3.3 V (3.0 V design) | 2.51 | 2.21 | 2.83 | wake |
| buffer_lv_stress, largest lv gate-source voltage | at most 1.5 V (project) | 1.30 | 1.27 | 1.40 | wake |
| power_down_current | at most 5 uA at fast_hot | | | 1.00 | pdown |
| active_power, core plus buffer | at most 9 mW at typical | 4.66 (core 3.95) | 3.53 | 6.02 | system |
| function_typical, output frequency at code 4, tune 0.6 V | 4800 to 5200 MHz at typical | 4915 | 4986 | 4892 | system |
| function, divider output against the tank | at most 0.5% | 0.000 | 0.000 | 0.000 | system |
| phase_noise at 1 MHz (estimate, worst of four points) | at most -104 dBc/Hz (-110 stretch) | -113.9 | -114.0 | -114.4 | pnoise |
| pushing at code 4, tune 0.6 V | reported | -572 MHz/V | -1222 MHz/V | -360 MHz/V | pushing |
| buffer_startup, bias settled after release | at most 40 ns | 6.9 | 5.6 | 6.4 | bufstart |
| buffer_stability, phase margin | at least 60 deg | 78.4 | 74.1 | 86.9 | bufloop |
| tank_mode_ratio, w_cm over twice the oscillation at code 4 | 1.00 +- 0.05 at typical (project) | 1.000 (small signal w_cm / w_dm 1.91, 1.76 at code 0, 2.01 at code 7) | | | tank |
| startup_loop_gain, small-signal loop gain at code 7 | at least 2 (project) | 3.47 | 2.45 | 4.17 | tank |
| coil_q_dm, coil_q_cm | 12 +- 0.5 (project) | 12.0, 12.0 | | | tank |
| core_fixed_capacitance, across the core's pins at code 0 (`signoff/hinco_core.toml`) | at most 166 fF (project) | 156.8 | 155.4 | 157.1 | core |
| sequencer_stale_synchroniser, failures | 0 (project) | 0 | | | seqstale |
| model_agreement, sequencer rows | see the pending list | not built | | | |

The tank bench's loop gain takes the pair's admittance from a probe copy of the pair's schematic, which reads high
on the extraction (design review R-9). The schematic core, whose pair is the weaker, gives 2.02 at slow_cold and
code 7 (tank bench with `--schematic`). `signoff run signoff/hinco_core.toml` passes whole (DRC, LVS, extraction,
its row and its planted fault) with a last line of SIGNOFF PASS.

The clean-clone CI run of this release (`.ci/run` with an empty HOME) took 87 minutes on 8 cores (5238 s), with
other runs sharing the machine at low priority, against a goal near 30 minutes: 44 wake runs and 11 tuning runs of
the extracted core, device by device, set that time. Its last lines were SIGNOFF OPEN for `signoff/hinco.toml`
(only the rows on the pending list fail) and SIGNOFF PASS for `signoff/hinco_core.toml`.

The phase-noise estimate sits 12.0 to 12.3 dB above the figure of the coil's own loss alone at the worst point of
each corner (`noise_factor_db` of the pnoise bench). The pair is the largest contributor, with 0.77 to 0.84 of the
differential noise at the carrier, and the header's flicker makes 0.65 to 0.76 of the common-mode noise at 1 MHz.
The tune pin's own source noise is printed apart (-121.9 dBc/Hz at typical, code 0, tune 1.0 V), because it belongs
to the loop that drives vtune.

## Commands

The whole macro at typical, from power-down through the sequencer to ready, printing its frequency, divider
error and power:

    make typical

The tests: builds everything from source, runs pytest, then runs `signoff run` whole on each configuration in
`signoff/`, then prints the open items of `signoff/pending`:

    make test

The core's GDS from the kit's PCells (`build/layout/hinco_core.gds`), and its picture in the design notes:

    make layout
    make layout-plot

Outside CI, the coupling sweep of the design notes (tank and pnoise benches at five values of k), each block's
shortest bench at the crossings of the specification's ranges (`doc/crossings.md`), and the code overlap of 32
mismatch samples at slow_cold (design notes):

    make mode-sweep
    make crossings
    make overlap-mismatch

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice 45, Icarus
Verilog, Yosys, KLayout, Magic, Netgen and the IHP SG13G2 kit in `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this
release.

## Blocks

| Block | File | Ports |
|---|---|---|
| Core, drawn (95.4 x 170.9 um, 16,304 um2) | `cells/hinco_core.sp` with `hinco_pair.sp`, `hinco_bank.sp`, `hinco_varactor.sp`; layout `layout/hinco_core.py` | tank_p tank_n vtune code0 code1 code2 vdd vss |
| Coils (lumped model) | `cells/hinco_coils.sp` | tank_p tank_n ct |
| Core header | `cells/hinco_header.sp` | vdd vss ct pd |
| Kick | `cells/hinco_kick.sp` | fire tank other vdd vss |
| Buffer | `cells/hinco_buffer.sp` | tank_p tank_n pd en out_p out_n vdd vss |
| Analog part | `cells/hinco_analog.sp` | vdd vss core_pd buf_pd kick buf_en code0 code1 code2 vtune out_p out_n |
| Sequencer | `rtl/hinco_seq.sv`, with `cells/hinco_seq_cosim.sp` (d_cosim view) and a gate netlist built by `make seq` | ref_clk rst_n en wait_cycles[3:0], core_pd buf_pd kick buf_en ready |
| Macro | `cells/hinco_top.sp` | vdd vss ref_clk rst_n en wait0 wait1 wait2 wait3 code0 code1 code2 vtune out_p out_n ready |

The kick has a port for the other tank side, where a matching off device keeps the two sides' capacitance equal.
The header has a vss port for its centre-tap decoupling.

## Sequencer

`en` passes a two-flop synchroniser. The flops take the falling edge of the reference after a kit AND gate, which
passes the clock only while en, either synchroniser flop, or a state other than power-down is high. The third
falling edge after en rises releases both headers and raises kick. ready and buf_en rise on the N-th falling edge
after the release, N = max(wait, 1). The third falling edge after en falls returns every output to power-down,
and rst_n does so at once. `wait` must cover the wake-up time, so N must be at least 40 ns times f_ref (4 at
100 MHz, 2 at 40 MHz).

## Benches

Benches are plain ngspice decks in `benches/`, except `pnoise`, a Python command, and `seqstale`, an Icarus run.
Every whole-circuit bench loads both outputs with a transistor-level TSPC divide-by-2 (`benches/loads/`) on its
own supply, drives digital pins from kit inverters, vtune through 1 kOhm and the reference through 50 Ohm with
1 ns edges. The table gives the runs that `signoff run` makes of each bench and the time of one run. Each run is
one ngspice thread.

| Bench | Runs in `signoff run` | Time of one run | What one run is |
|---|---|---|---|
| tuning | 11 (3 corners, 8 mismatch samples) | 1027 s | 17 transients of 12 ns, every code at tune 0.2 and 1.0 V and code 4 at 0.6 V, each started by the kick |
| wake | 44 (4 points at 3 corners, 4 points x 8 samples) | 590 to 615 s | the whole macro from power-down through the d_cosim sequencer to 62 ns after release |
| system | 3 | 1087 s (typical), 1706 s (slow_cold) | the whole macro at a 40 MHz reference, 220 ns |
| pdown | 1 (fast_hot) | 362 s | the whole macro with the gate-level sequencer at transistor level, 300 ns |
| pnoise | 12 (4 points at 3 corners) | 1000 s (523 s of ngspice CPU) | two settle transients of 6 ns (tune and tune + 0.1 V), two ISF transients with differential and common-mode injections taking turns, and four `.noise` runs at each of 16 bias points |
| pushing | 3 | 270 s | two transients of 15 ns |
| bufstart | 3 | 62 s | the buffer at release with a bench tank drive |
| bufloop | 3 | 2 s | one AC run |
| tank | 3, and 3 for the planted fault | 153 s | AC runs of the coils, of two macro copies and of a probe pair at codes 0, 4 and 7, and a 10 ns transient of the kicked copy |
| seqstale | 1 | 1 s | the Icarus testbench |
| core (`signoff/hinco_core.toml`) | 3 | under 1 s | one AC run of the core alone at codes 0 and 7 |

These are wall times of one run of this release, measured while 9 to 12 runs shared the 8 cores, so they
overstate a run alone by up to about twice (the pnoise command's own log gives 523 s of ngspice CPU in a 1000 s
run). The drawn core made the runs slower than on the schematic (the tuning run took 403 s there on a less loaded
machine), because Magic extracts each finger as its own device, so the core holds 104 transistor instances in place
of 11. Runs of tuning, wake, system and pdown may take 60 minutes each (`minutes` in `signoff/hinco.toml`). The wake
runs end 62 ns after release, which still leaves the final 20 ns window after the 40 ns limit.

The `ledger` bench (capacitance of every tank block) has no row and is run by the ledger generator of the design
notes.
