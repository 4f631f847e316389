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
          |             L1 --+  k = 0.229   +-- L2            +-------------+  core_pd buf_pd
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

All figures are from the schematic with estimated wire loads, because no layout is drawn yet. Each was printed
by a `signoff sim` run of the named bench of `signoff/hinco.toml` at the named corner, without mismatch, on the
circuit of this release. Corners: typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives). The phase noise is an estimate: differential and common-mode ISFs from
16 charge injections each, weighting the noise of each tank current from `.noise` at 16 bias points along the
cycle, with the centre tap free in small signal (design notes, Phase noise). The mismatch rows (8 fixed-seed
samples at typical) run in `signoff run` only, and their figures are in that run's report, not in this table.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| band_low, lowest frequency | at most 4800 MHz | 4506 | 4518 | 4529 | tuning |
| band_high, highest frequency | at least 5200 MHz | 5551 | 5708 | 5423 | tuning |
| code_overlap, least overlap of adjacent codes | at least 0 MHz | 76 | 60 | 65 | tuning |
| swing, least differential swing | at least 1.2 Vpp | 3.97 | 3.14 | 4.63 | tuning |
| spread, code 4 at tune 0.6 V | reported | 4894 MHz | 4975 MHz | 4864 MHz | tuning |
| wake, release to settled (worst of codes 0, 7 and tune 0.2, 1.0 V) | at most 40 ns (20 stretch) | 2.7 | 6.8 | 2.2 | wake |
| stress, largest voltage across a tank device | at most 3.3 V (3.0 V design) | 2.31 | 2.04 | 2.59 | wake |
| buffer_lv_stress, largest lv gate-source voltage | at most 1.5 V (project) | 1.30 | 1.29 | 1.38 | wake |
| power_down_current | at most 5 uA at fast_hot | | | 1.00 | pdown |
| active_power, core plus buffer | at most 9 mW at typical | 5.20 (core 4.50) | 3.75 | 6.96 | system |
| function_typical, output frequency at code 4, tune 0.6 V | 4800 to 5200 MHz at typical | 4894 | 4976 | 4864 | system |
| function, divider output against the tank | at most 0.5% | 0.000 | 0.000 | 0.000 | system |
| phase_noise at 1 MHz (estimate, worst of four points) | at most -104 dBc/Hz (-110 stretch) | -112.9 | -112.9 | -113.4 | pnoise |
| pushing at code 4, tune 0.6 V | reported | -693 MHz/V | -1338 MHz/V | -449 MHz/V | pushing |
| buffer_startup, bias settled after release | at most 40 ns | 6.9 | 5.6 | 6.4 | bufstart |
| buffer_stability, phase margin | at least 60 deg | 78.4 | 74.1 | 86.9 | bufloop |
| tank_mode_ratio, w_cm over twice the oscillation at code 4 | 1.00 +- 0.05 at typical (project) | 1.000 (small signal w_cm / w_dm 1.93, 1.73 at code 0, 2.07 at code 7) | | | tank |
| startup_loop_gain, small-signal loop gain at code 7 | at least 2 (project) | 2.75 | 2.04 | 3.19 | tank |
| coil_q_dm, coil_q_cm | 12 +- 0.5 (project) | 12.0, 12.0 | | | tank |
| sequencer_stale_synchroniser, failures | 0 (project) | 0 | | | seqstale |
| model_agreement, sequencer rows | see the pending list | not built | | | |

The phase-noise estimate sits 11.9 to 12.1 dB above the figure of the coil's own loss alone at the worst point of
each corner (`noise_factor_db` of the pnoise bench). The pair is the largest contributor, with 0.81 to 0.87 of the
differential noise at the carrier, and the header's flicker makes about 0.8 of the common-mode noise at 1 MHz. The
tune pin's own source noise is printed apart (-120.5 dBc/Hz at typical, code 0, tune 1.0 V), because it belongs to
the loop that drives vtune.

## Commands

The whole macro at typical, from power-down through the sequencer to ready, printing its frequency, divider
error and power:

    make typical

The tests: builds everything from source, runs pytest, then runs `signoff run` whole on each configuration in
`signoff/`, then prints the open items of `signoff/pending`:

    make test

The coupling sweep of the design notes (tank and pnoise benches at five values of k, outside CI):

    make mode-sweep

The project needs `signoff`, the sign-off command installed on these machines, as well as ngspice 45, Icarus
Verilog, Yosys and the IHP SG13G2 kit in `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this
release.

## Blocks

| Block | File | Ports |
|---|---|---|
| Core (the future drawn cell) | `cells/hinco_core.sp` with `hinco_pair.sp`, `hinco_bank.sp`, `hinco_varactor.sp` | tank_p tank_n vtune code0 code1 code2 vdd vss |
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
1 ns edges. The table gives the runs that `signoff run` makes of each bench and the time of one run, measured
with `signoff sim` on this machine with eight runs in parallel on 8 cores, as in CI. Each run is one ngspice thread,
so its time is its CPU time. The same benches took about 1.6 times as long as when the first release measured them
on this kind of machine, so these times vary from one machine to the next.

| Bench | Runs in `signoff run` | Time of one run | What one run is |
|---|---|---|---|
| tuning | 11 (3 corners, 8 mismatch samples) | 403 s | 17 transients of 12 ns, every code at tune 0.2 and 1.0 V and code 4 at 0.6 V, each started by the kick |
| wake | 44 (4 points at 3 corners, 4 points x 8 samples) | 308 s | the whole macro from power-down through the d_cosim sequencer to 62 ns after release |
| system | 3 | 728 s | the whole macro at a 40 MHz reference, 220 ns |
| pdown | 1 (fast_hot) | 262 s | the whole macro with the gate-level sequencer at transistor level, 300 ns |
| pnoise | 12 (4 points at 3 corners) | 226 s | two settle transients of 6 ns (tune and tune + 0.1 V), two ISF transients with differential and common-mode injections taking turns, and four `.noise` runs at each of 16 bias points |
| pushing | 3 | 68 s | two transients of 15 ns |
| bufstart | 3 | 25 s | the buffer at release with a bench tank drive |
| bufloop | 3 | 1 s | one AC run |
| tank | 3, and 1 for the planted fault | 57 s | AC runs of the coils, of two macro copies and of a probe pair at codes 0, 4 and 7, and a 10 ns transient of the kicked copy |
| seqstale | 1 | 1 s | the Icarus testbench |

That is about 395 CPU minutes of runs on this machine, which the eight cores share in `signoff run`. The wake runs
end 62 ns after release, which still leaves the final 20 ns window after the 40 ns limit.

The `ledger` bench (capacitance of every tank block) has no row and is run by the ledger generator of the design
notes.
