.. ============================================================================
.. design_review.rst    review findings of the CTDSM2 plan and their tests
.. ============================================================================

=========================
CTDSM2 design review
=========================

1. Findings
===========

The plan was reviewed before design by working concrete cases through it at
the worst corner, with real loads, and by recomputing its budgets. A second
reading of the plan and the specification added cases C1 to C3. Every
finding below was fixed in the plan or the circuit, or is listed as open
with its reason. The result column names the run that covers the finding.
"Schematic" figures come from ngspice on the schematic netlists, through
``signoff sim signoff/ctdsm.toml BENCH --corner CORNER`` unless stated.

The findings are listed with severity, fix and coverage in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - ss_cold, slow, +0.5 FS: a Gm with its gates on the input pins drops
       out on one side, and a Gm of 1/(R + 2/gm) is 20 to 30 % low at a
       quarter of the bias.
     - high
     - The assist takes the input current through R_g, a copy of R_in, into
       a class-AB conveyor held at vcm, and mirrors it to x1
       (``cells/gm_assist.spice``).
     - assist_sweep (project row assist_err) at tt, ss_cold and ff_hot,
       both speeds, vin_d = +-0.72 V with x1 held at vcm: largest assist
       error 3.90 % (limit 10 %). OTA1's share of the C1 current is judged
       in the running loop (L2).
   * - R2
     - ss_cold: standard pfet_01v8 needs about 1.2 V of \|Vgs\|, so the
       servo rails and the DAC P cells have no room.
     - high
     - pfet_01v8_lvt in every PMOS signal and bias stack; the DAC P source
       sits in its own well.
     - dac_op (project rows dac_servo_headroom, dac_main_match,
       dac_copy_match) at tt, ss_cold and ff_hot: servo output at least
       471 mV from either rail (limit 100 mV), main DAC cells within
       0.24 % of the reference leg in either switch state (limit 1 %), copy
       cells within 0.73 %.
   * - R3
     - Slow speed: gm falls by four with Cc fixed while beta rises, so
       60 degrees fast becomes about 53 slow.
     - medium
     - The Miller capacitor is switched up by 1.41 with ``slow``
       (``cells/ota.spice``).
     - integ1_loop and integ2_loop at tt, ss_cold and ff_hot, both speeds:
       lowest margin 63.9 degrees (integ2, differential, slow, ff_hot, with
       the bias block and real loads). The summing-node capacitance sweep
       (0.2, 0.4 and 0.6 pF at ss_cold and ff_hot, design notes 7.4):
       integ1 keeps at least 58.7 degrees, integ2's differential margin in
       slow speed at ff_hot falls to 57.7, 52.7 and 48.9 degrees, so integ2's
       drawn summing-node wiring must stay under about 0.25 pF.
   * - R4
     - ff_hot, 0.8 FS: DAC copy cells with 0.35 V of degeneration drop out
       at the x1 peaks.
     - medium
     - Copy cells take 0.18 V of degeneration, main cells 0.40 V.
     - copy_swing (project row copy_swing_err) at tt, ss_cold and ff_hot,
       x1 held at vcm plus and minus the corner's loop peak (scaled by
       R_in C1 from 0.5 V at tt): copy cells within 3.13 % (limit 5 %),
       least source Vds 114 mV at ss_cold.
   * - R5
     - The RC product spans -22 % (ff_hot) to +24 % (ss_cold), and +24 %
       was never examined.
     - low
     - ``loop/ntf_map.py`` reports the realised NTF and the ideal peak SQNR
       at RC x0.78, x1.00 and x1.24.
     - ntf_map report (ideal loop, 2^16 points): 82.5 dB fast and 83.2 dB
       slow at RC x1.24, above 80 dB. The model at ss_cold is not built
       yet: open.
   * - R6
     - tt, 85 C: a 400 Hz servo filter puts its kT/C on ng and needs 2 ms
       to settle, while the start-up row reads only the master bias.
     - high
     - No in-band filter on the DAC gates (ng has a 250 kHz kickback
       filter); R_ref is the R_in unit; the start-up figure is the later of
       the master bias and the DAC reference.
     - noise at tt, ss_cold and ff_hot, -20 and 85 C: 24.7 to 32.0 uVrms
       fast and 15.1 to 16.8 uVrms slow (estimate from ``.noise``). startup
       at every corner, 1.62 and 1.98 V, -20 and 85 C: 11.4 to 15.9 us.
   * - R7
     - ss_cold: a StrongARM delay that follows ln(1/overdrive) moves every
       DAC edge, about 10 dB of SNDR lost.
     - high
     - An SR latch takes the decision at clkd, a fixed delay after the
       clock edge; preamp on the speed-scaled bias.
     - comp_timing at tt, ss_cold and ff_hot, both speeds, overdrives
       +-1 uV to +-300 mV: DAC edge spread 1.5 to 3.0 ps (L3). The
       regeneration constant is 134 ps at ss_cold against 100 ps planned;
       the retiming hides it. The model SNDR with this table is not built
       yet: open.
   * - R8
     - Any corner: with the DAC held, x1 rails in the open-loop benches and
       ``.noise`` and ``.ac`` linearise a saturated OTA.
     - medium
     - The loop and noise benches close a bench-side DC servo and print
       whether x1 (or y2) sits within 50 mV of vcm.
     - Project rows integ1_loop_op, integ2_loop_op and noise_op: met at
       every corner (largest offset 7.7 mV).
   * - R9
     - The extracted integ1 has x1 as one net, so no loop probe can be
       placed.
     - high
     - integ1 brings out o1p/o1n apart from x1p/x1n; integ2 o2 and y2;
       dac_bias so and sg; the top level joins them.
     - integ1_loop on the schematic: met. On the extracted layout: the
       layout is not drawn yet, open.
   * - R10
     - Fast speed: an L-C break leaves OTA1 driving about 80 fF, so it
       reads 84 degrees where the loop has 47 to 60.
     - medium
     - Double injection at the break, differential and common mode
       separately.
     - lc_break (project rows lc_break_tian and lc_break_measured, the
       L-C figure recorded as a goal) at tt, ss_cold and ff_hot, fast:
       double injection 105.4 to 114.3 degrees near 9.5 MHz; the L-C break
       reads -54.7 to -2.7 degrees at 227 to 453 MHz, because OTA1 then
       drives almost nothing. The single break is meaningless here.
   * - R11
     - The planned OTA gain-cut fault fails no row.
     - medium
     - Planted fault: the DAC reference replica's degeneration in
       dac_bias 5 % short (``tests/faults/dac_replica_short.patch``), which
       stays a schematic when integ1 is drawn (L14).
     - ``[[fault]]`` on dac_main_match: with the patch applied in a copy,
       dac_op read 4.08, 4.38 and 3.97 % at tt, ss_cold and ff_hot
       (limit 1 %), caught.
   * - R12
     - CI time: one staircase job of 3200 clocks, and slow decks with a
       fast-speed step.
     - medium
     - transfer runs one ngspice process per level and speed, four at a
       time; transient decks set the maximum step to T/50; the whole-loop
       decks print CPU seconds per clock.
     - The CI time and CPU seconds a clock of the last run are in
       Section 5 and in the README (L11).
   * - C1
     - The model takes one bandwidth per integrator, so a slow OTA2 adds
       lag to the proportional path that the SNDR row never sees.
     - high
     - The model must take each integrator's coefficient, closed-loop
       amplifier pole and output limit, and integ2's proportional gain,
       each checked against a transistor step response.
     - The model is not built yet: open, listed in ``signoff/pending``.
   * - C2
     - Above about 110 kHz OTA2's feedback is R_z against R2, so the
       summing-node capacitance adds a pole near 1 MHz to OTA2's loop.
     - medium
     - A lead capacitor from y2 to OTA2's summing node (0.13 pF fast,
       0.48 pF slow) and a feed-forward capacitor across R2 that cancels
       its pole, with C2 and R_z sized around both by ``loop/ntf_map.py``
       (L28); OTA2's stability is measured in place, in both speeds.
     - integ2_loop: lowest margin 68.3 degrees. integ2_map (rows
       integ2_int and integ2_prop): 0.968 to 1.004 of the mapping's
       coefficients. ``loop/ntf_map.py`` prints the NTF of the loop as
       built, with integ2's lag from integ2_map (0.11 to 0.19 T fast, 0.04
       to 0.08 T slow), over the RC spread: the out-of-band gain is 1.50 to
       2.36 and the ideal peak SQNR 80.8 to 84.5 dB. A fit with the lag gave
       no better loop (-0.7 to +0.1 dB), so the sizes stay.
   * - C3
     - A DAC servo that mirrors its tail from its own output stays off when
       vref arrives after vdd.
     - high
     - bias has an undivided ``ib_servo`` output that feeds the servo's
       tail through a new ``ib`` port of dac_bias.
     - startup, second run with vref arriving 30 us after the supply
       (project row dac_late_vref, at most 20 us): 4.0 to 8.5 us over the
       three corners, both supplies and both temperatures.

2. Findings on the built modulator
==================================

The built modulator was then tried as a new user would: its netlists and
waveforms were read, and its benches and measurement code were run and
mutated. L13 and L14 come from a reading of the layout plan. The figures
below come from ``signoff sim signoff/ctdsm.toml BENCH`` on the schematic
netlists at tt, ss_cold and ff_hot while the repairs were made; the whole
run of Section 5 judges the final circuit.

The findings are listed with severity, fix and coverage in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L1
     - tt, fast, +0.5 FS: the copy DAC steers one P source between x1n and
       x1p, so its tail steps 0.65 V (0.43 V slow) at each decision change
       and OTA1 supplies 21.5 fC (21.0 fC slow), a charge that depends on
       x1.
     - high
     - Each copy switch feeds x1 through its own pfet_01v8_lvt 16/1
       cascode, so the tail holds near vdd - 0.235 V. The copy source is
       32/2 with 0.1 V of degeneration, and its replica sits under a
       matching cascode (``dac_copy_cell``, ``dac_copy_bias``).
     - assist (44 clocks of the whole loop at +0.5 FS, both speeds, every
       corner): tail step at most 13.4 mV (row copy_tail_step, limit
       50 mV). Change charge 4.13 fC fast and 14.4 fC slow before OTA1's
       pair and the DAC degeneration were enlarged for mismatch; the timed
       CI run then read 7.0 fC fast (ss_cold) and 20.2 to 24.2 fC slow
       against the rows' 6 and 18 fC, which stand in ``signoff/pending``.
       In slow speed the figure is OTA1's Miller-current step and its
       closed-loop settling, not copy charge; a slow-speed Miller copy and
       longer cascodes were tried (design notes 7.5).
       copy_swing at most 2.98 % (limit 5 %).
   * - L2
     - tt, fast, +0.5 FS: OTA1's output stage carries 0.475 of the C1
       current, because of the copy dump, the Miller capacitor's current,
       R2 and the CMFB sense network.
     - high
     - The L1 mend, plus Miller legs in the conveyors and a Miller copy cell
       (0.23 I_DAC), switched on in fast speed only.
     - assist, every corner, timed CI run: OTA1's share of the C1 current
       (rms over 32 clocks) at most 0.378 fast (row ota1_share_fast, limit
       0.4) and 0.169 slow (row ota1_share_slow, limit 0.2), against 0.475
       and 0.131 before. R2 and the CMFB network carry the rest.
   * - L3
     - ss_cold, slow: the SR latch's NAND3 gates pass a decision that
       arrives after clkd while clk is high, so a late decision moves the
       DAC edge (comp_edge_spread_slow 61.6 ps).
     - high
     - A capture latch closes one gate before clkd and an output latch is
       loaded at clkd, so a later decision is dropped and the previous bit
       held. The decision inverters trip 120 mV or more below the
       StrongARM's metastable level.
     - comp_timing, both speeds, every corner, +-1 uV to +-300 mV, each run
       from the opposite bit: edge spread 1.5 to 3.0 ps (limit 50 ps), no
       wrong, late or held decision, no overlap, t_d 11.9 to 24.4 ns. The
       hold window is below 1e-50 uV (extrapolated from the regeneration
       constant and the hold margin, limit 1 uV). Most of the old 61.6 ps
       was numerical: the bench now caps the step near the clkd edges.
   * - L4
     - Ideal 1 uA sources fed ib_ota1, ib_gm, ib_servo and ib_comp, and an
       ideal controlled source drove slow; integ2's margin at ss_cold, fast,
       read 113.3 degrees against 105.8 with the corner's own bias.
     - high
     - The bias block feeds every bench that needs a bias current; slow,
       clk and the held DAC decisions come through 1 kOhm or 50 Ohm with
       real edges.
     - integ1_loop, integ2_loop, servo_loop, noise, dac_op, lc_break,
       startup, comp_timing and gm_loop at every corner; integ2 at ss_cold,
       fast, now reads 106.4 degrees.
   * - L5
     - comp_timing loaded dp/dn with 5.7 times integ1's gate area and drove
       y2 from ideal sources; integ2_loop loaded y2 with 30 fF; integ1_loop
       ended x1 in R2 to an ideal vcm; startup left pg and ng unloaded.
     - medium
     - Each block is loaded by its next stage: DAC cells and copy bias on
       dp/dn, the comparator on y2, integ2 on x1, integ1, integ2 and comp on
       every bias output and on pg and ng. comp_timing drives y2 through
       integ2.
     - startup at every corner, 1.62 and 1.98 V, -20 and 85 C: 11.3 to
       17.0 us (limit 20 us); 14.45 us at tt, -20 C, 1.62 V, as the review
       found with the DAC cells on pg and ng.
   * - L6
     - Halving the error in ``meas/bitstream.py`` or in the report, a
       wrong sign of the -0.3 FS level, or dropping the interpolation at the
       unity crossing left every test passing.
     - high
     - Tests with exact known answers (``tests/test_known_answers.py``);
       each mutation kept as a planted bug in ``tests/faults/`` that
       ``tests/test_mutations.py`` applies to a copy.
     - ``make test``: the four planted bugs each fail the measurement
       tests, and the clean copy passes.
   * - L7
     - The bench servo absorbs a dead or mis-biased DAC, so op_ok stays 1
       and the noise row loses its largest contributor and passes.
     - medium
     - integ1_loop, noise and dac_op judge the balancing input against the
       full scale that the held DAC implies (rows integ1_loop_vin,
       noise_vin, dac_op_vin, limit 5 %).
     - All at most 0.212 % at every corner. A dead main DAC in a copy (noise,
       tt, 85 C) read 99.9 % and failed noise_vin while noise_fast passed.
   * - L8
     - ``run_review.sh`` wrote its own corner header and held limits in the
       decks; copy_swing printed skip except at ff_hot; lc_break kept a
       stale ph_unity after a failed measurement.
     - medium
     - dac_op, lc_break, copy_swing and assist_sweep are benches of
       ``signoff/ctdsm.toml`` with project rows at every corner;
       ``run_review.sh`` and ``make review`` are removed. lc_break resets
       its readings before each measurement and fails when the second equals
       the first (row lc_break_measured).
     - The four benches at every corner, every row met (figures under R1,
       R2, R4 and R10).
   * - L9
     - The step size of the whole-loop decks rested on a scratch level test.
     - medium
     - loop_options runs 40 clocks of the whole loop in each speed, the
       input stepping from +0.7 to -0.05 FS halfway, with the loop options
       (trtol 1, chgtol 1e-15) and with a tight reference (trtol 0.05,
       chgtol 1e-16), and counts the bits that differ (rows
       loop_options_fast and loop_options_slow, limit 0, at ss_cold and
       ff_hot).
     - Timed CI run: 0 bits differ at ss_cold and ff_hot in either speed.
       A trial of ``.option bypass=1`` (15 % less CPU) changed 15 of 40
       bits in fast speed and was dropped.
   * - L10
     - An operating point of integ1 at ss_cold, fast, went through ngspice's
       transient fallback, which leaves latches and CMFB loops undefined.
     - medium
     - ``meas/oplog.py`` counts fallbacks in each run's log, judged by a
       ``*_dc`` row (limit 0) on every bench that starts from ``.op``,
       ``.ac`` or ``.noise``; nodesets per bench.
     - 0 fallbacks at every corner. gmin stepping is still needed in the
       integ1 and integ2 chain benches (up to 15 steppings). Direct Newton
       failed even from nodesets on every node at the solution. The held
       loop runs through both integrators, open at DC, and the bench
       servo's DC gain (``benches/held_servo.inc``) was chosen by trial
       (design notes 8.7). This repair was incomplete: gm_loop, copy_swing
       and assist_sweep started from ``.op`` or ``.ac`` with no fallback
       row, and comp_timing forced a transient operating point with no row.
       Those benches got their rows later (L23).
   * - L11
     - CI took 78 minutes on 8 cores; the mismatch samples are 61 % of the
       whole-loop clocks.
     - high
     - Each DC level runs from the defined start with 12 settling clocks
       (x1 and y2 stay inside their steady range from the first clock); the
       DAC fault moved to the short dac_op bench; every whole-loop run
       prints its CPU seconds a clock. The DC benches run one process a
       job, because signoff already fills every core and a
       first run with two processes a DC job (14 on 8 cores) reached only
       about 2 clocks a second against 2.8 with eight; the staircase runs
       its ten levels at once. KLU is set explicitly, though it saves only
       about 7 % here. trtol = 1 gives the same DC figures as 0.5 at about
       0.8 of the CPU (design notes 11.2).
     - CI time in Section 5 and in the README. The 45-minute target is
       not met: the whole-loop clocks that the locked rows need (about
       13,000) take about 80 minutes at this machine's throughput.
   * - L12
     - ``.ci/run`` installed Python packages into whatever python3 came
       first.
     - medium
     - ``make setup`` builds ``build/venv`` from Debian's Python with
       python3-venv; CI installs make, patch, python3 and python3-venv and
       puts the venv first on PATH for the benches' scripts.
     - ``.ci/run`` in a clean clone with an empty HOME (Section 5).
   * - L13
     - R_in drawn as 20 pieces reads 3.7 % above one piece in the kit's
       models, while R_ref stays one piece, so full scale moves by 3.7 %.
     - high
     - The layout draws every res_high_po as pieces of at most 25 um, R_in
       and R_g as 20 pieces each, interleaved with dummies. The schematics
       are still to be written as the same pieces, R_ref and the replicas in
       the pieces of R_in.
     - Open, listed in ``signoff/pending``: written as 1,140 pieces, the
       schematics made a whole-loop clock 1.6 to 2.0 times dearer in
       scratch runs side by side (design notes 8.3), which CI's 120-minute
       limit cannot take, so the pieces and the row on extracted R_in
       against R_ref come with a cheaper whole-loop run.
   * - L14
     - Once integ1 is drawn, the DAC fault that patches integ1's schematic
       would be simulated nowhere.
     - high
     - The circuit fault is the replica degeneration in dac_bias, aimed at
       dac_main_match. The layout fault
       (``tests/faults/c1_plates_swapped.patch``) wires the p side's fixed
       C1 unit with its plates swapped in ``layout/passives.py``;
       ``signoff/integ1.toml`` rebuilds the layout by ``make layout``.
     - The circuit fault is caught at every corner (R11). The layout fault
       fails lvs of ``signoff/integ1.toml`` (sp and x1p unmatched).
   * - L15
     - The conveyors' regulation loops (xma1 to xma4, compensated at m)
       have no stability figure.
     - medium
     - ``gm_conveyor`` brings out its loop break at m; gm_loop breaks it by
       double injection with the real source impedance.
     - gm_loop at every corner, both speeds, 0 and 0.72 V input: lowest
       margin 90.6 degrees (rows gm_pm_fast and gm_pm_slow, limit 55).

3. Findings on the drawn modulator
==================================

The modulator with its first integrator drawn was then tried as a new user
would: its netlists and waveforms were read, two whole-loop decks were run
with ammeters on every block, the GDS and its extraction were measured, and
the measurement code was mutated. The figures below come from ``signoff
sim`` at tt, ss_cold and ff_hot while the repairs were made, on the
schematics unless a line says that integ1 was extracted. The whole run of
Section 5 judges the final circuit.

The findings are listed with severity, fix and coverage in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - L17
     - tt, slow, +0.5 FS: 43.6 uW against 45 uW. The blocks that the speed
       pin never touches drew 16.9 uA where 8.1 uA was planned.
     - high
     - The servo's NMOS pair runs on the ib_servo sink (its diode and
       mirror chain is gone), the preamp's pair on the ib_comp sink, and the
       bias block's unit arrays are single instances with ``m`` and
       ``mult``. The copy bias at a quarter of the main cell's current was
       tried twice and not kept (design notes 9.4).
     - Scratch whole-loop deck, tt, fast, +0.5 FS (schematic): dac_bias
       6.58 to 4.54 uA, comp 2.12 to 1.46 uA. power_slow and power_fast
       of the whole run in Section 5. The 36 uW aim is not reached; the
       copy bias (4.5 uA) and the ng leg (1.8 uA) are what is left.
   * - L18
     - tt and ss_cold, fast, +0.5 FS: sp - sn steps between -13 and
       +41 mV at each change of decision, because OTA1's input pair carries
       its Miller capacitor's current.
     - high
     - Open. A copy of the DAC and Gm currents scaled by Cc / C1 is to feed
       the first stage's output, and comes with the redrawn integ1 (L27).
     - assist prints the peak excursion in both speeds (rows
       sum_excursion_fast and sum_excursion_slow, limit 10 mV, in
       ``signoff/pending``): 36.8 to 41.0 mV fast and 23.4 to 27.4 mV slow
       on the schematic, 41.2 and 30.1 mV at tt on the extracted integ1.
   * - L19
     - Every corner: resistors drawn in pieces of at most 25 um read 3.5 to
       4.4 % above their one-piece schematics, and LVS cannot see it.
     - high
     - ``loop/ntf_map.py`` sizes every resistor as equal pieces of at most
       250 um whose sum, heads included, is the one-piece value, and writes
       them as subcircuits (``cells/loop_values.spice``). The schematics and
       the layout use the same pieces, and R_ref and the DAC replicas in
       dac_bias take the pieces of R_in and the degenerations they copy.
     - rin_ref in ``signoff/integ1.toml`` (row integ1_rin_ref, limit
       0.1 %, tt): the extracted R_in reads 0.0024 % from R_ref.
   * - L20
     - tt, fast: the extraction as drawn (835 pieces, 243 transistors, 3,358
       wiring capacitors) made a whole-loop clock 1.8 times the schematic's.
     - high
     - Pieces of up to 250 um (L19), bank switches in one or two fingers,
       the OTA bias strip in single fingers.
     - The extraction now holds 134 resistor pieces, 187 transistors and
       1,195 wiring capacitors. Scratch decks, 20 clocks at tt, fast, run
       side by side (design notes 9.18): the first cut 33.5 s, this circuit
       with integ1's schematic 30.7 s (0.92) and with the extracted integ1
       48.4 s (1.44, against 0.8 asked). The extra cost lies in the drawn
       devices, not the wiring. Open: the whole-loop benches keep integ1's
       schematic.
   * - L21
     - tt: the StrongARM's kickback lifted the preamp output to 2.09 V,
       0.29 V above vdd, forward-biasing its load's drain junction; about
       300 of 400 time points a clock fall at comparator edges.
     - medium
     - 35 fF kick capacitors and PMOS clamps between the preamp outputs;
       the preamp's pair on the ib_comp sink; a one-stage dout buffer.
       Slower precharge and delay-line reset were tried and not kept,
       because they moved time points out of the edge clusters instead of
       removing them (design notes 4.12).
     - comp_timing, both speeds, every corner (rows comp_preamp_high and
       comp_preamp_low, limit 0 mV): highest preamp output 214 to 385 mV
       below vdd, lowest 673 to 1243 mV above vss; edge spread at most
       6.0 ps, no wrong, held or late decision. The time points a clock are
       unchanged (7950 against 7918 accepted in 20 clocks, side by side).
   * - L22
     - Every bench of ``signoff/ctdsm.toml`` simulated integ1 with no wire
       loads, and integ2 kept a 20 fF summing-node estimate, about a tenth
       of what integ1's extraction shows.
     - high
     - integ2's wire loads take the totals of integ1's like nets (215 fF on
       each summing node, 290 fF on y2, 117 fF on o2), and its lead
       capacitor was raised from 0.2 to 0.31 pF to keep its slow-speed
       margin. integ1's layout key in ``signoff/ctdsm.toml`` was tried and
       taken out again, because the extracted integ1 makes a whole-loop
       clock about 1.5 times the first cut's (L20). ``signoff/integ1.toml``
       judges the noise rows on the extracted integ1 as well. dac_op and
       startup read integ1's currents in ways that also work on the
       extraction.
     - integ2_loop at ff_hot, slow, differential, with integ1 extracted:
       52.6 degrees with the new loads and the 0.2 pF lead, 61.8 with the
       0.31 pF lead. Noise on the
       extracted integ1 at tt: 31.0 uVrms fast and 16.4 uVrms slow. Open:
       the whole-loop rows on the extracted integ1 (``integ1_in_loop`` in
       ``signoff/pending``), and wire-load estimates for comp (still its
       earlier 10 and 20 fF), bias and dac_bias (none).
   * - L23
     - gm_loop, copy_swing and assist_sweep started from ``.op`` or
       ``.ac`` with no fallback row; comp_timing forced a transient
       operating point with no row.
     - medium
     - Rows gm_loop_dc, copy_swing_dc and assist_sweep_dc (limit 0).
       comp_timing's row comp_start counts the runs whose capture latch,
       output latch or DAC gates were not at the forced bit 2 ns before the
       first clock edge. L10 is corrected below.
     - 0 fallbacks and comp_start 0 at tt, ss_cold and ff_hot.
   * - L24
     - ``benches/loop_options.py`` had no tests; comparing the tight run
       with itself passed every test.
     - medium
     - The comparison is a function with known-answer tests (a flipped bit
       gives 1, a missing or extra bit counts, both orders agree, a missing
       or garbled ``dout.txt`` fails); the self-comparison is a planted
       bug (``tests/faults/loop_options_self.patch``).
     - ``make test``: the planted bug fails the tests and the clean copy
       passes.
   * - L25
     - The metastability-window rows could not fail: 1 uV times
       exp(-margin/tau) is under 1 uV whenever the margin is positive.
     - medium
     - comp_timing prints the regeneration constant and the hold margin,
       and judges the window against the preamp's input-referred noise from
       ``.noise``, an estimate (rows comp_window_noise_fast and _slow,
       limit 1).
     - tt, fast: tau 0.029 ns, margin 13.8 ns, input noise 278 uVrms; the
       window lies more than 80 decades below the noise at every corner, so
       the hold window plays no part and noise sets the comparator's
       resolution.
   * - L26
     - Taking the lowest power of the two levels in ``benches/dc.py``, and
       the worst-of arithmetic in the decks' ``.control`` blocks, were
       tested nowhere.
     - medium
     - The decks print each case, and ``meas/worst.py`` takes each worst
       and fails on a missing, repeated or garbled case; the stand-ins
       write unequal values in both orders; the lowest power and the last
       case are planted bugs. Figures still taken in a deck start at a
       failing value.
     - ``make test``: 139 tests, every planted bug caught.
   * - L27
     - The drawn integ1 covers 245,700 um2 (563,000 um2 with the longer
       resistor strips of L19) against 65,000 to 75,000 um2 that its
       devices need, and its layout Python holds four track-assignment
       routines.
     - high
     - Open. integ1 is redrawn by a short script with a placement table
       and explicit paths once the whole specification is built.
     - integ1.area_um2 of the redrawn block, not yet drawn.
   * - L28
     - Fast speed: the 0.31 pF lead across one C2 unit gave integ2 0.81 of
       a2 and a pole near fclk/3.5.
     - low
     - A feed-forward capacitor across R2 cancels the pole, and C2 and R_z
       are resized.
     - integ2_map: 0.968 or more.
   * - L29
     - Slow speed left ib_comp undivided.
     - high
     - Sink split again; narrower, longer preamp clamps keep the slow gain
       at fs, 85 C.
     - bias_speed rows, tt: 3.99; comp_timing, fifteen corners: every row
       met (design notes 13).

Smaller repairs: startup compares its settled currents with the operating
point (row startup_op_match, limit 1 %, at most 0.027 %), noise reads the
current plot, and the empty ``benches/review/`` folder is gone.

4. The changed plan
===================

The changed plan (R18 to R30 of the review of the drawn first integrator)
is covered by the findings and runs listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - #
     - Fault in the plan
     - Covered by
   * - R18
     - Slow-speed power at 3 % of margin.
     - L17, power_slow of the whole run.
   * - R19
     - OTA1's pair carries the Miller current.
     - L18, open.
   * - R20
     - Preamp output above vdd, time points at comparator edges.
     - L21.
   * - R21
     - Resistors drawn in 25 um pieces read high.
     - L19, integ1_rin_ref.
   * - R22
     - The extracted integ1 made a clock 1.8 times dearer.
     - L20, and the cost ratio in Section 5.
   * - R23
     - The drawn integ1 covers 245,700 um2.
     - L27, open.
   * - R24
     - A unit array with ``mult`` alone draws one unit's current.
     - The bias block's arrays take ``m`` and ``mult`` together (L17);
       bias draws 2.18 uA before and after in the whole loop at tt.
   * - R25
     - The cost measures give 0.75 to 0.81 of the first cut's clock on
       paper.
     - Each measure timed side by side (L20, L21); Section 5.
   * - R26
     - No bench gave the model OTA1's pair curve or Miller share.
     - Open, with the model.
   * - R27
     - A ring of full-size dummies around C1 adds 20,500 um2.
     - L27, open.
   * - R28
     - The delay line's ramp sets t_r.
     - L21: the delay line's reset stays fast; comp_delay at most 24.5 ns.
   * - R29
     - The slow-speed power figures disagreed.
     - L17, power_slow of the whole run.
   * - R30
     - 64 settling clocks in the bench table against 12 in the count.
     - The DC benches run 12 settling clocks (``benches/loop_run.py``).

5. Results of the whole run
===========================

The ``signoff run signoff/ctdsm.toml`` made by ``.ci/run`` in a clean clone
on 23 December 2026 at commit 8b4d59b (schematic netlists, integ1
included) met every locked row whose part exists, at every corner and under
mismatch, and the three mismatch-margin rows (lowest -0.86 % of FS, slow
speed at +0.5 FS). power_fast read 74.3 uW and power_slow 39.6 uW at tt,
and the bias_speed rows read 3.98 to 3.99 for the divided lines and 1.00
for the servo tail. integ2's coefficients read 0.968 to 1.004 of the
mapping (L28). The project rows copy_change_charge_fast (6.45 fC at
ss_cold) and copy_change_charge_slow (26.9 fC at ff_hot) and the
summing-node rows of L18 (41.0 and 27.4 mV at ss_cold) missed and are
listed in ``signoff/pending`` with their figures. ota1_share_fast read
0.340 at tt against 0.4. The rows of the model and the decimator are
pending, because those parts are not built yet. Both planted circuit faults
were caught, and the configuration ended ``SIGNOFF OPEN``.

The ``signoff run signoff/integ1.toml`` of the same CI judged the drawn
first integrator: zero DRC errors in both decks, an LVS match, the four
locked margin rows met on the extracted netlist at tt, ss_cold and ff_hot
(lowest 57.0 degrees, differential, slow speed, ff_hot), the extracted R_in
within 0.0024 % of R_ref, and the noise rows on the extracted integ1 (at most
32.2 uVrms fast and 16.9 uVrms slow). The planted layout fault failed lvs as
it must, and the configuration ended ``SIGNOFF PASS``. The README's tables
are written from both runs' values. The whole CI took 1,806 s, against
1,972 s for the run at 6beec30 the day before (README, Section 3).

The block benches were run at the twelve crossed corners, on the schematic
and with integ1 extracted (design notes Sections 12 and 13). Every row was
met at every crossing except the copy match at fs, 85 C (1.023 % on the
schematic, 0.916 % extracted), which stays in ``signoff/pending``. dac_op
and startup solve their operating points with a gmin of 1e-13, chosen by
trial, which is no cure for the held benches' narrow basin.
