Design review
=============

The plan was reviewed before any circuit was designed, by reading the requirements, the locked limits, the plan
and the kit's model files and working concrete cases by hand. Nothing was simulated in that review. A second
reading of the plan and the specification added cases S-1 and S-2. The first transistor-level circuit was then
read at review as a designer reads it (every cell's netlist, the benches and their measurement code, the phase-noise
bias points and ISF tables, a wake waveform and a per-device noise summary), which gave R-1 to R-6. The drawn core was
read the same way (the layout script, the DRC and LVS reports, Magic's extracted netlist and its capacitance to
each net, and the benches' runs on the extraction), which gave R-7 to R-11, and its runs at the crossings of the
specification's ranges gave R-12. The behavioural model, its bench and the sequencer's benches and flow were read
the same way (the model's ledger against waveforms of the macro at typical and slow_cold, the block runs' currents,
the flow's timing reports), which gave M-1 to M-9. The state before the model was read once more (the core's
netlists, the layout script and its picture, the crossings record, the design notes, the CI report and a wake
waveform at slow_cold, code 7, tune 0.2 V), which gave E-1 to E-4. The release with every row of the
specification met was read the same way (a clean-clone CI run of 87aaff1, the sequencer's RTL, the model's
equations, the header, kick, buffer and bank netlists, the datasheet, and the saved nodes of the wake run at
slow_cold, code 7, tune 0.2 V), which gave F-1. The clean-clone CI run of 6de2e3f, the first with the header,
kick and buffer drawn, was read for its time (its report, the bench times and a profile of one wake run), which
gave E-5. The release with every block drawn was read the same way (a clean-clone CI run of 0c8c6d3, the merged
extracted core, the wake waveform at slow_cold, code 7, tune 0.2 V, and the README made from that run), and the
plans for the assembled macro and for band margin were worked by a reader who had no part in them, which gave G-1
to G-11. Each finding is
kept here with the fix and the test or run that covers it in this release. A run is named by its bench and corner in the configuration
``signoff/hinco.toml``.

.. list-table::
   :header-rows: 1
   :widths: 7 8 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - serious
     - The bank's floating middle nodes load the common mode whether a unit is on or off. Counting the bank as
       purely differential puts the common-mode resonance near 1.4 f0, and "ratio 2" can be misread as a ratio of
       squared frequencies.
     - The ratio is a ratio of frequencies. k is set from a common-mode and a differential impedance run of the
       whole awake macro at code 4 and tune 0.6 V, so the bank, varactors, pair, buffer and wiring are all counted.
       With the ledger of the design notes this gives k = 0.23, not the 0.45 of a hand count.
     - ``tank`` bench, row ``tank_mode_ratio`` (code 4 at 2.0 +- 0.1, typical); codes 0 and 7 printed
   * - DR-2
     - serious
     - A series r and a differential shunt can only give Q = 12 in both modes for k >= 1/3.
     - k is below 1/3, so r sets the differential Q and a centre-tap lead resistance lowers the common-mode Q.
       The shunt is not used.
     - ``tank`` bench, rows ``coil_q_dm`` and ``coil_q_cm`` (12 +- 0.5)
   * - DR-3
     - serious
     - A voltage-limited pair on an 830 Ohm tank draws 8 to 14 mW, so the 9 mW row fails.
     - The differential inductance was raised to 4.7 nH (R_p near 1.8 kOhm for Q = 12) and the bank shrunk to
       match, which lowers the power for a given swing. The pair is sized for start-up at slow_cold.
     - ``system`` bench, row ``active_power`` at typical
   * - DR-4
     - serious
     - With the planned fixed capacitance, code 0 cannot reach the top of the band at slow_cold.
     - Bank units at C_on / C_off near 2.3, a ledger per corner at codes 0, 4 and 7 in the design notes, and band
       coverage checked at every corner.
     - ``ledger`` bench, ``tuning`` rows ``band_low`` and ``band_high`` at every corner
   * - DR-5
     - serious
     - A divider sized for 1.5 Vpp per side puts up to 1.9 Vpp on the buffer's lv gates at fast_hot.
     - A coupling and a larger shunt cmim per side divide the tank swing to about 1.1 Vpp.
     - ``wake`` bench, row ``buffer_lv_stress`` (largest lv V_gs and V_sg magnitudes below 1.5 V)
   * - DR-6
     - serious
     - A release 2 to 3 reference edges after en leaves a short wake run too short to judge, and a core that never
       starts reads as a fast wake-up.
     - Wake runs use a 100 MHz reference, time from the core_pd edge and run 70 ns past release (shortened from
       the planned 100 ns for CI time, which still leaves the final 20 ns window after the 40 ns limit). Unless the
       final 20 ns hold at least 1.2 Vpp and drift under 0.1%, the run length is printed.
     - ``tests/test_oscillation.py``: a waveform that never starts and two still settling must read as the run length
   * - DR-7
     - serious
     - A free-running reference clocks the sequencer in power-down, which costs 7.5 to 18 uA.
     - The sequencer's clock passes a kit AND gate, enabled only while en, a synchroniser flop or a busy state is
       high.
     - ``pdown`` bench at fast_hot, gate netlist at transistor level with the reference at 100 MHz
   * - DR-8
     - serious
     - About 400 transients fall on CI.
     - Tuning and pushing runs start from the macro's own kick and last 12 to 15 ns, and each bench's runs and CPU
       time are recorded in the README.
     - The README's bench table and the CI time
   * - DR-9
     - minor
     - ready may rise before the frequency settles, and the edge on which it rises was not fixed.
     - ready rises on the N-th edge after release, N = max(wait, 1), and the datasheet states the rule on wait.
     - The ``system`` bench prints the time from release to ready; the full sequencer bench is not built yet
   * - DR-10
     - minor
     - Divider loads on the macro's vdd add up to 1 mW to the active power.
     - The loads have their own bench supply.
     - Every whole-circuit bench
   * - DR-11
     - minor
     - The kit's hv model lists 3.0 V maxima, below the 3.3 V row.
     - The design budgets to 3.0 V, and the datasheet states both.
     - ``wake`` bench, row ``stress``
   * - DR-12
     - minor
     - A kick that fires with the header release seeds only a few percent of the swing.
     - Two kit delay gates hold the kick pulse back by about 0.8 ns, after the centre tap is up at 0.28 ns.
     - ``wake`` bench waveforms, plotted by the plot generator (seed amplitude in the design notes)
   * - DR-13
     - minor
     - A varactor sized for a 4% tune range at code 7 overloads code 0.
     - The varactor is sized for a large-signal step of at least 1.3 bank LSBs.
     - ``tuning`` row ``code_overlap`` at every corner, and ``code_overlap_mismatch``
   * - S-1
     - serious
     - The clock gate stops with a stale 1 in the second synchroniser flop. A runt first pulse on the next wake-up
       can load some flops and not others, so the state advances while core_pd stays high.
     - The gate is also enabled while either synchroniser flop is high, and the sequencer acts only on the
       synchronised en, for release and turn-off. Its flops take the falling edge of the gated clock, so the enable
       only moves while the clock is low and the AND gate is shut.
     - ``seqstale`` bench, row ``sequencer_stale_synchroniser`` (runt wake after a stop, one- and two-edge en
       pulses)
   * - S-2
     - serious
     - Half-sine drains would peak near pi V_ct, which breaks the 3.3 V row and the power budget, and puts 1.8 V on
       the buffer's lv gates.
     - Not seen in this design. The drains swing close to a sine around V_ct and peak near 2.1 V_ct (2.5 V at
       fast_hot in a core run), because the common-mode tank at 2 f0 is heavily loaded by the pair and develops
       little second harmonic. The budgets were redone from simulated drains, and the lv gates are checked.
     - ``wake`` rows ``stress`` and ``buffer_lv_stress``, ``system`` row ``active_power``
   * - R-1
     - serious
     - The common-mode resonance was set in small signal (ratio 2.00 against the differential resonance at the awake
       operating point), which lies 3% above the oscillation, so it sat 3% above twice the oscillating frequency.
       In the oscillating circuit the common mode held only 0.05 V at 2 f0 against 0.98 V per side at f0.
     - k is set against twice the frequency of the oscillating circuit (0.229, ratio 1.000 at typical, code 4, tune
       0.6 V). A k sweep from ratio 0.8 to 1.2 moved the phase-noise estimate by 0.4 dB with no optimum near 1.0,
       and the common-mode amplitude at 2 f0 stayed between 0.04 and 0.06 V, because the pair conducts as a diode
       in the common mode and loads its tank (loaded Q 1.1). A longer pair and a wider header were simulated as
       changes that could restore it, and neither did. The wider header (120 um) was kept for start-up gain.
     - ``tank`` bench, row ``tank_mode_ratio`` (``w_cm_over_2f0``, 1.00 +- 0.05 at typical) and the stretch row of the
       small-signal ratio; ``make mode-sweep`` (tables and plot in the design notes); row ``startup_loop_gain``
       (at least 2 at code 7, every corner)
   * - R-2
     - serious
     - The noise runs held the centre tap with an ideal source and weighted only the differential ISF and current,
       so the header's noise and flicker reaching the phase through the common mode were not counted.
     - The centre tap keeps its bias through a noiseless 1 MH inductor. A common-mode ISF from equal charge into
       both tank nodes, and the noise of i_p, i_n, their difference and their sum at every bias point, give
       differential, common-mode and cross terms for white and flicker noise. The tune pin's source is kept out
       of the row and printed apart. The worst point reads -112.9, -112.9 and -113.4 dBc/Hz at typical, slow_cold
       and fast_hot, and the header's flicker makes about 0.8 of the common-mode noise at 1 MHz.
     - ``pnoise`` bench, row ``phase_noise`` on the total; ``tests/test_phase_noise.py`` and
       ``tests/test_pnoise_bench.py`` (known answers for the combination and the flicker split, the coil alone at
       -125.0 dBc/Hz, the share grouping, garbled inputs)
   * - R-3
     - minor
     - The pair makes about 80% of the tank's noise, so the estimate sits near 10 dB above the coil alone.
     - The ``pnoise`` bench prints ``noise_factor_db`` (the estimate over the coil alone, 11.9 to 12.1 dB at the worst
       point of each corner) and each block's share at the zero-crossing bias point. The pair is the largest
       contributor at every corner.
     - ``pnoise`` bench figures, stated in the README
   * - R-4
     - minor
     - 21.6 pF of tune-pin decoupling (about 14,400 um2) against a need of a few pF.
     - 8.1 pF (6 cmim of 30 x 30 um, 5,400 um2), sized for a frequency error from the vtune step of at most 0.1% of
       f (a fifth of the 0.5% window) with cmim at 0.9x.
     - ``wake`` bench figure ``vtune_step_mv``, with the tuning slope (design notes)
   * - R-5
     - minor
     - Pushing of -764 MHz/V at typical and -1468 MHz/V at slow_cold, because the varactor sees V_ct - vtune and the
       centre tap follows the supply.
     - Reported row only. The design notes give the cause and the supply rejection a regulated centre tap would
       need for 100 MHz/V.
     - ``pushing`` bench (``kpush_mhz_per_v`` and ``ct_per_vdd``)
   * - R-6
     - minor
     - CI took 25 to 35 minutes before any extraction, and the common-mode ISF runs add to it.
     - Runs were shortened, never rows: the wake runs end 62 ns after release, and the pnoise settle run is 6 ns.
       The README records runs and CPU time of each bench and the whole CI time.
     - The README's bench table and the CI run (clean-clone CI run of 05bf716: 35 minutes on 8 cores)
   * - R-7
     - serious
     - The extracted core oscillated 1.9% below its schematic with estimated loads (4802 MHz at typical, code 4,
       tune 0.6 V), 2 MHz above the lower edge of ``function_typical``, and its common-mode resonance fell to 0.927
       of twice the oscillation.
     - L_dm from 4.7 to 4.5 nH and k from 0.229 to 0.299, set on the extracted core.
     - ``tank`` bench, row ``tank_mode_ratio``; ``system`` bench, row ``function_typical``; ``tuning`` rows
   * - R-8
     - serious
     - The first drawing ran side_p's and side_n's metal2 along every switch strip, 6.4 fF across each off switch,
       which raises the bank's off-state capacitance at code 0 and costs the band's upper edge.
     - Risers leave from the strips' ends only (2.5 fF). The core alone is held to 166 fF across its pins at
       code 0, the value that would put the band's upper edge at fast_hot at 5200 MHz with L_dm at 4.57 nH, scaled
       by hand from the runs at 4.5 nH (169 fF there).
     - ``core`` bench of ``signoff/hinco_core.toml``, row ``core_fixed_capacitance``; ``tuning`` row ``band_high``
   * - R-9
     - minor
     - Magic extracts every finger as its own device, and the extracted pair gives about 10% more negative
       conductance than the schematic's multi-finger device (-2.54 against -2.31 mS at code 0, typical), so the
       loop gain and swing on the extraction are higher than on the schematic.
     - The rows are judged on the extraction, as the specification asks, and the stress row covers the larger
       swing. The loop gain is measured on the extracted tank alone since E-3.
     - ``core`` bench figure ``g_dm_code0_ms``; ``wake`` row ``stress``; ``startup`` row ``startup_loop_gain``
   * - R-10
     - minor
     - Probes by schematic hierarchy (``xcore.xbank.xu0.side_p``) do not exist in the flat extraction, and units
       of one code can't be told apart in the match, so their inner nets lose their names.
     - The wake bench probes the extracted names (``xcore.xbank_xu0_side_p``) and the layout labels the two probed
       units. The ledger takes the blocks' schematics, listed as cells of their own, and the model and startup
       benches split the extracted core into its blocks by their devices' connections.
     - ``wake`` bench (a missing vector voids the run); ``ledger``, ``model`` and ``startup`` benches
   * - R-11
     - minor
     - A planted slip in the layout must be caught: a unit drawn on the wrong code's lines.
     - ``tests/faults/bank_unit_wrong_code.patch`` moves the one-LSB unit to the code1 lines in a copy of the layout
       script.
     - ``signoff/hinco_core.toml`` fault entry, caught by ``lvs``
   * - R-12
     - serious
     - At the crossing of slow transistors and fast passives (ss, 1.08 V, -40 C, bcs) band_low read 4809.5 MHz,
       above its 4800 MHz limit, while band_high at ff, 1.32 V, 85 C with wcs passives kept 67.6 MHz.
     - L_dm from 4.5 to 4.57 nH; the core's own row held to 166 fF for the new inductance.
     - ``make crossings`` of 1ef581d (doc/crossings.md), tuning at both passive crossings: 4771.5 and 5226.2 MHz;
       not a row of CI
   * - M-1
     - serious
     - With each block driven by ideal sines on both tank nodes, the model read 2.8% above the macro at typical,
       code 4. The oscillating drains carry a common-mode swing at 2 f0 (0.12 V against 2.35 V of differential
       fundamental) and a third harmonic, which add 6.6 and 2.1 fF to the core's charge, and the routing's 3 fF was
       missing.
     - The blocks are measured in a whole tank with the differential voltage forced by a floating sine and the
       common mode left to the coils and header, and the routing capacitors join the wiring group.
     - ``model`` bench, row ``model_agreement`` (at most 1%), every corner
   * - M-2
     - serious
     - The pair's charge follows the common-mode swing, which the bank's and varactors' common-mode capacitance
       tunes. With the pair taken at code 4 and tune 0.6 V alone, and every block driven at 5 GHz, the model read
       1.15% high at slow_cold, code 7, tune 0.2 V.
     - Each condition is driven at its own frequency from a preview run, and the pair is measured against the code
       (0, 1, 2, 4, 7) and the tune voltage; the two moves are taken as adding up.
     - ``model`` bench, row ``model_agreement`` at slow_cold
   * - M-3
     - minor
     - The forced sine leaves out the differential third harmonic, about 0.4% in frequency, so the model reads
       high at nearly every point.
     - None. It stays within the 1% row, and the design notes state it.
     - ``model`` bench, row ``model_agreement``
   * - M-4
     - minor
     - The model's wake-up envelope knows nothing of the frequency's settling or the centre tap's ramp, so it is
       a lower bound of the wake bench's figure.
     - None. The model's wake-up is reported, and its difference from the wake bench is recorded.
     - ``make model-check`` (design notes, Behavioural model)
   * - M-5
     - serious
     - The kit's sg13_hv model cards list VDB and VSB maxima of 1.6 V, and the pair's drains reach near twice the
       centre-tap voltage above its bulk. No row holds a junction rating.
     - None in this release. The specification's row of 3.3 V across any two terminals is met, and the datasheet
       states the model cards' figures.
     - ``signoff/pending``, item ``hv_junction_rating``
   * - M-6
     - minor
     - OpenSTA infers no clock-gating check on the kit AND gate of the sequencer's clock, and a data check on its
       enable lined up the wrong edges.
     - The constraint file bounds the enable to the low half of the cycle by path delays.
     - ``seqflow`` bench, rows ``sequencer_setup`` and ``sequencer_hold``
   * - M-7
     - minor
     - The reset test sees the outputs only. A flop that lost its reset but sits behind power-down (the count's
       lowest bit, the second synchroniser flop) leaves no output unknown.
     - None. The self-checking bench asserts rst_n in every state and compares every output on every edge after
       it, but no planted case of such a flop has been run.
     - ``seqreset`` and ``seqbench`` benches; not covered by a planted case
   * - M-8
     - minor
     - The model bench takes about ten minutes a corner on the extracted core, and its planted fault reruns it at
       every corner, so CI grows by about an hour of CPU.
     - The block runs are 1.2 ns long with one preview a condition, and the planted coil slip is caught on a row
       of the model's own figures. CI is still over its 30-minute aim.
     - README, bench table and CI time
   * - M-9
     - serious
     - Under the planted coil slip (L_dm typed 5.47 nH) the tank's higher R_p took the amplitude at fast_hot past
       the top of the model's amplitude grid (2.2 vdd), so the model bench stopped without figures and the fault
       read as a run that gave no value rather than a missed row.
     - The amplitude grid reaches 2.6 vdd, so a tank of higher Q than the design's still settles inside it.
     - ``signoff/hinco.toml`` fault entry ``coil_inductance_typed``, row ``model_band_high`` at every corner
   * - E-1
     - serious
     - The README's results table was made with L_dm at 4.5 nH from a sign-off run stopped after its tuning runs
       and its first 14 wake runs, while the coils ship at 4.57 nH. The complete CI run of that commit read
       band_low 4564.0 MHz at fast_hot against the table's 4600, band_high 5321.7 against 5364 and the typical
       frequency 4876.0 against 4915 MHz.
     - The README's results tables are written by ``doc/make_results.py`` from each configuration's
       ``spec/values.csv`` and ``report.json`` in the build folder of one complete clean-clone CI run, and the
       datasheet's CI figures by ``make datasheet`` from the same folder; both name the run. Later commits change
       documents only.
     - README, Results, from the clean-clone CI run of 3a80186, the last commit that changed what sign-off
       reads; the datasheet's CI figures from the same run
   * - E-2
     - serious
     - The band's least margins were at the crossings of transistors against passives (band_low 4771.5 MHz at ss,
       1.08 V, -40 C with bcs passives, band_high 5226.2 MHz at ff, 1.32 V, 85 C with wcs passives, the least code
       overlap 36.6 MHz there too), run once outside CI, and no CI row judged them. The mended band case stood on
       the pending list as a met figure.
     - ``signoff/hinco_crossings.toml`` runs the tuning bench alone at the two crossings, with the specification's
       limits for band_low, band_high, code_overlap and swing. It shares the cells, spice options and tuning bench
       with ``signoff/hinco.toml`` through ``signoff/hinco_circuit.toml``, which the Makefile does not run as a
       configuration, and its runs share the cores with the main configuration's. The crossing case left the
       pending list.
     - ``signoff/hinco_crossings.toml``, ``tuning`` rows at slow_cold_fast_passives and fast_hot_slow_passives
       (clean-clone CI run of 3a80186: band_low 4771.5 MHz at slow_cold_fast_passives, band_high 5226.2 MHz
       and code_overlap 36.62 MHz at fast_hot_slow_passives, swing 3.66 Vpp at slow_cold_fast_passives)
   * - E-3
     - minor
     - The start-up loop gain was the negative conductance of a probe copy of the pair's schematic over the rest of
       the extracted tank's loss, a mix of two circuits (2.46 at slow_cold, code 7; 2.02 on the schematic core).
     - The ``startup`` bench runs one AC analysis of two whole awake tanks (codes 0 and 7, tune 0.6 V) with the
       extracted core split into its blocks by their devices' connections. The pair sits behind its own ammeters,
       so the pair's admittance and that of the rest of the tank (the source's current less the pair's) are both
       read from the extracted netlist, as real parts where the total susceptance rises through zero. No
       operating-point conductance is summed.
     - ``startup`` bench, row ``startup_loop_gain`` (at least 2) at every corner (clean-clone CI run of
       3a80186: 3.12 at typical, 2.29 at slow_cold, 3.63 at fast_hot)
   * - E-4
     - minor
     - The README gave 87 minutes for CI from a run that shared the machine with other work; the same commit's
       clean-clone CI took 41 minutes on 8 cores alone.
     - The CI time and the bench table come from a clean-clone CI run with nothing else running, and the table
       gives each bench's CPU time of one run as ``make crossings`` measures it (``make bench-times``). To bring the
       time down: the model bench's tank decks run one instance a deck (``signoff sim`` of the model bench at
       typical, 513 s against the 908 s of its run in the CI of 3ccda17) and the system bench ends after its
       measurement (185 ns against 220 ns, figures unchanged in ``signoff sim`` of the system bench at typical); a
       looser ngspice tolerance (reltol 1e-3) was tried in ``signoff sim`` of the wake run at slow_cold, code 7,
       tune 0.2 V and rejected, since it moved t_wake from 6.72 to 7.18 ns; the wake runs keep their final 20 ns
       window after the 40 ns limit. The
       clean-clone CI run of 3a80186 took 3182 s (53 minutes), against 4704 s for 3ccda17, still over the aim:
       its runs hold about 16,000 s of CPU and the planted faults' runs about 1,400 s more, 36 minutes on 8 cores
       without an idle core, and signoff ran the model bench late (in the locked rows' order) and the coil slip's
       three model runs two at a time after the spec checks. An earlier clean-clone run of the same benches on
       6d1bb04 took 3997 s and failed its seqflow rows (design notes, Design failures).
     - README, CI time and bench times, from the clean-clone CI run of 3a80186 and ``make bench-times`` in
       its clone
   * - F-1
     - serious
     - At slow_cold, code 7, tune 0.2 V the swing reached 90% 4.7 ns after release, but the frequency came within
       0.5% only at 6.72 ns and crept for 20 ns more. The release lifts the tank's DC from 0.68 to 1.04 V, the
       36 fF units couple it into every on unit's side nodes (+0.12 V), and those returned to 0 V only through the
       80 kOhm bias resistors over more than 10 ns, while the switches' resistance followed them.
     - Each side node has a 2 um hv NMOS to vss gated with its unit's switch, drawn below the unit's plates
       (design notes, Bank side nodes at release). It adds no loss at f0, about 0.1 mS of common-mode conductance
       at 2 f0 per unit on, and 0.24 fF across the tank per unit off (1.7 fF at code 0). On the extracted core with
       every other block schematic, ``signoff sim`` of the wake run at slow_cold, code 7, tune 0.2 V read the side
       nodes at 6.9 mV 1 ns after release (107 mV before) and t_wake 3.23 ns (6.72 ns before), 90% of the swing
       and the frequency both from the same cycle. In that state, against the clean-clone CI run of 3a80186:
       crossings band_low 4771.5 to 4775.9 MHz, band_high 5226.2 to 5202.0 MHz, code_overlap 36.62 to
       38.06 MHz; tank_mode_ratio 1.000 to 0.987 (code 0 1.76 to 1.75, code 7 2.01 to 1.97, typical);
       startup_loop_gain 3.12 / 2.29 / 3.63 to 3.13 / 2.31 / 3.65; core_fixed_capacitance 156.8 / 155.4 / 157.1
       to 158.5 / 157.3 / 158.7 fF; phase noise worst -114.0 to -114.0 dBc/Hz at typical and -114.1 to
       -114.1 dBc/Hz at slow_cold (pnoise). The band's upper edge at the crossing lost most of its margin, which
       the coils' L_dm restores (design notes, Drawn header, kick and buffer).
     - ``wake`` bench, row ``bank_side_settling`` (at most 10 mV at code 7, every corner) and rows ``wake`` and
       ``wake_fast``. Clean-clone CI run of 6de2e3f, every drawn block extracted, L_dm 4.53 nH, k 0.312:
       bank_side_settling 6.23 / 6.21 / 6.41 mV, wake worst 2.19 / 3.15 / 1.80 ns (typical / slow_cold /
       fast_hot); crossings band_low 4786.2 MHz and band_high 5217.1 MHz, code_overlap 37.93 MHz;
       tank_mode_ratio 1.00 (code 0 1.77, code 7 2.00); startup_loop_gain 3.12 / 2.31 / 3.63;
       core_fixed_capacitance 158.5 / 157.3 / 158.7 fF; phase noise worst -114.1 / -114.1 / -114.5 dBc/Hz
   * - E-5
     - minor
     - The clean-clone CI run of 6de2e3f, the first with the header, kick and buffer drawn, took 6245 s
       (104 minutes) against 3140 s before they were drawn. Magic names every finger as a device of its own, so the
       benches simulated 270 transistors of the drawn blocks, and the kit's transistor model took three quarters of
       a wake run's time (``perf`` of the wake run at typical, code 7, tune 0.2 V).
     - The benches simulate Magic's extraction with the fingers of each transistor merged into one device of the
       kit with m (``layout/merge_fingers.py``, ``make pex``, 105 transistors), which signoff holds to the schematic
       and to Magic's wiring capacitance (design notes, Merged fingers). Written with ng, the merged devices simulated
       unlike their fingers (startup loop gain 2.77 against 3.12 at typical, code 7, from the kit's gate
       resistance for ng), so ng was not kept; nor was a larger power-down step for the wake runs, worth
       about 4% of a run. Rows, corners, samples and the wake runs' 20 ns final window are unchanged.
     - ``tests/test_merge_fingers.py`` (merged devices simulate as their fingers in the kit, to a part in 10^4).
       Clean-clone CI run of c34cd56: 2601 s (43 minutes), spec checks of ``signoff/hinco.toml`` 1947 s and its
       planted faults 628 s, SIGNOFF PASS for all six configurations (the same values in 3094 s on 0e44c1d);
       crossings band_low 4786.6 MHz and band_high 5217.7 MHz, code_overlap 37.88 MHz; startup_loop_gain
       3.12 / 2.31 / 3.63; wake worst 2.19 / 3.15 / 1.80 ns (typical / slow_cold / fast_hot); model_agreement
       0.438 / 0.626 / 0.331%

   * - G-1
     - serious
     - The band's edges at the passive crossings held 13.4 MHz (band_low 4786.6 MHz, ss, 1.08 V, -40 C, bcs) and
       17.7 MHz (band_high 5217.7 MHz, ff, 1.32 V, 85 C, wcs), 0.28 and 0.34%, so an error of 0.6% in the coils'
       inductance loses the band.
     - Open: band edges 100 MHz beyond the specification at every corner and crossing, as project rows, on the
       drawn macro; the work after the macro's top cell.
     - Open (``signoff/pending``, band_margin). With the drawn analog part the crossings read 4781.2 and
       5218.4 MHz (clean-clone CI run of 4608fd5).
   * - G-2
     - serious
     - The model, startup and pnoise benches and the ledger generator built the tank from the leaf blocks plus the
       ``cparasitic`` lines of ``cells/hinco_analog.sp``; deleting those estimates broke ``model_agreement`` and
       ``startup_loop_gain`` or silently simulated no wiring.
     - ``hinco_analog`` is drawn and its extraction is the one netlist of those benches: ``measure/netlist.py``
       splits it into the pair, varactors, bank, wiring, header, buffer and kick (design notes, Splitting the
       analog part). The schematic holds no wire estimate.
     - ``tests/test_netlist.py``: every element of ``build/pex/hinco_analog.spice`` in exactly one block, and the
       blocks together equal to the whole extraction between tank_p, tank_n and ct in an AC run of the kit.
       Clean-clone CI run of 4608fd5: startup_loop_gain 3.11 / 2.31 / 3.62 (typical / slow_cold /
       fast_hot), model_agreement 0.442 / 0.626 / 0.33%, phase noise worst -114.0 / -114.1 / -114.4 dBc/Hz.
   * - G-3
     - serious
     - Two drawn cells, LEF, symbol, bench rework for the coils moving out, CI trimming and two complete CI runs do
       not fit one piece of work.
     - Two steps: the wiring (``hinco_analog``) in this release, the top cell with the sequencer and its views
       (``hinco_top``, LEF, symbol) next.
     - ``signoff/hinco_analog.toml``; the top cell is open (``signoff/pending``, hinco_top_layout).
   * - G-4
     - serious
     - 100 MHz of margin needs the span band_high (ff crossing) over band_low (ss crossing) to grow from 1.090 to
       1.128; estimated from the ledger, the start-up loop gain at slow_cold, code 7 falls from 2.31 to about 1.9 to
       2.0.
     - Open: swept outside CI before any redraw, with the span as the target and the loop gain and the overlap at
       the ff crossing as the trade.
     - Open (``signoff/pending``, band_margin).
   * - G-5
     - serious
     - The rows derived from today's tank, ``core_fixed_capacitance`` (at most 166 fF) and ``header_drop`` (at most
       79 mV), would fail a retuned tank while the band is met.
     - Open: derived again for the new tank by the rule in their ``about`` text, with the run named. The new row
       ``analog_fixed_capacitance`` keeps the same rule.
     - Open (``signoff/pending``, band_margin).
   * - G-6
     - serious
     - A margin row that misses, kept as a ``[[spec]]`` row with a pending entry, leaves its configuration SIGNOFF
       OPEN.
     - Open: on that fallback, ``out_of_reach`` with three attempts' records and a pending row for exactly those
       items.
     - Open (``signoff/pending``, band_margin).
   * - G-7
     - minor
     - When the kit's PCell library failed to load, KLayout printed the traceback and exited 0 without writing,
       so a stale GDS stood in and a layout fault could be judged on the unfaulted drawing.
     - Each layout build removes its target first, fails on KLayout's exit code and fails when no GDS is written
       (Makefile); a missing PCell in ``layout/drawing.py`` exits 1. With KLAYOUT_PATH on an empty folder KLayout
       registered only its Basic library, printed nothing and exited 0.
     - ``tests/test_layout_build.py``: a build with no PCell library and a script that writes nothing, each over a
       stale GDS, must fail and leave no GDS.
   * - G-8
     - minor
     - CI took 3449 s in the review's clean clone against 2601 to 2670 s in the release's own runs, so the
       60-minute bound held by 4%.
     - The model bench, which the coil fault reruns at three corners with most cores idle, runs its
       independent block and macro decks four at a time, one ngspice thread each (design notes, Bench time). Larger
       time steps and a short model bench for the fault were tried and not kept. No row, corner or sample changed,
       and the wake runs still end 62 ns after release.
     - Clean-clone CI run of 4608fd5 with ``hinco_analog``'s configuration: 2063 s (34 minutes), spec
       checks of ``signoff/hinco.toml`` 1850 s and its planted faults 177 s (628 s on c34cd56); 84c6a19 took 2454 s.
   * - G-9
     - minor
     - ``cells/hinco_top.sp`` becomes an LVS reference and its ``cparasitic`` estimates would fail LVS; an estimate
       equal to the top's extraction double-counts what ``hinco_analog`` holds.
     - Open: bench-side estimates of the top's wiring less ``hinco_analog``'s part, with the top cell.
     - Open (``signoff/pending``, hinco_top_layout).
   * - G-10
     - minor
     - The routed sequencer's GDS is written in the flow's work folder, ``make all`` builds the layouts without
       running the flow, and a wildcard built ``hinco_analog`` before ``hinco_core``.
     - In this release ``build/layout/hinco_analog.gds`` names the four GDS files it places (Makefile). The flow
       before the layouts and fault rebuilds without it come with the top cell.
     - ``make all`` from a clean clone in CI; the rest open (``signoff/pending``, hinco_top_layout).
   * - G-11
     - minor
     - The drawn tank wiring can exceed the 6 fF estimate, where band_high at the ff crossing had 17.7 MHz (about
       1.4 fF differential), and an imbalance of the tank nets moves no band row.
     - The tank nets are drawn as mirror images (6.82 and 6.62 fF of wiring on tank_p and tank_n, design notes,
       Drawn analog part). The band's edges at both crossings came out 18.8 and 18.4 MHz inside, so L_dm and k
       stay. ``hinco_analog``'s row is its fixed capacitance at code 0, at most 182.3 fF, derived from band_high at
       the ff crossing.
     - ``signoff/hinco_analog.toml``, row ``analog_fixed_capacitance`` at four corners, the crossing included;
       ``signoff/hinco_crossings.toml``. Clean-clone CI run of 4608fd5: analog_fixed_capacitance 173.5 / 171.9 / 173.9 fF and 180.8 fF
       at fast_hot_slow_passives; crossings band_low 4781.2 MHz, band_high 5218.4 MHz, code_overlap 37.90 MHz;
       tank_mode_ratio 0.999.
   * - H-1
     - serious
     - Dividers loaded by kit inverters and both judged: miscounts at slow_cold (34.4%) and at ss, 1.08 V, 85 C.
     - Output PMOS 7.5 um, enable device 24 um. Code 7 below tune 0.6 V at 85 C stays unmet.
     - ``signoff/hinco_divider.toml``; ``signoff/pending``.
   * - H-2
     - serious
     - Band edges missed at ss, 1.08 V, 85 C, bcs and ff, 1.32 V, -40 C, wcs.
     - Larger bank units covered both but stopped the dividers at slow_hot, code 7. Listed unmet.
     - ``signoff/hinco_crossings.toml``; ``signoff/pending``.
   * - H-3
     - serious
     - With rst_n tied high, a flop state outside power-down can hold while en is low, so power-down is not reached.
     - rst_n low once after power-up, before en is used, stated in the datasheet and README.
     - Documents only.
