Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by reading and arithmetic. A second reading of the plan against the
specification added cases C1 and C2, a review of the first circuit added R10 to R15, and
the routed logic's timing added R16.
The table keeps each failing case, its severity, what was done, and the test or run in
this project that covers it. Results of the review's own make targets are in doc/review/.
The figures in rows R10 to R15 are from the CI run of this design (`.ci/run`, `signoff run
signoff/mitral_beam.toml`), on the schematic blocks with the extracted comparator, unless
the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain transmission gates do not conduct at 0.9 V at slow_cold (ss, 1.62 V, -20 C),
       so no track, read, CDAC or reset switch settles.
     - serious
     - Every switch with signal on both terminals is mb_boot_gate, a transmission gate
       whose nfet gate is bootstrapped to v(a) + vdd.
     - ``make review-r1``: boot_gate_ron at every corner (ron_max_ohm, vgc_max_v);
       track_step at slow_cold; beamform at slow_cold.
   * - R2
     - CDAC polarity and connection changed on one edge, so the parallel path conducted
       until the inverted polarity arrived.
     - serious
     - Separate enables dac_par and dac_anti, of which exactly one rises.
     - ``make review-r2``: cdac_step, bit 6 in each polarity at typical and fast_hot;
       the logic bench (row logic_bench) and tests/rtl/tb_mb_sar_ctrl.sv check that no bit
       is connected both ways.
   * - R3
     - A hold capacitor of another shape than the unit moves apart from it at the
       capacitor corners, and the 90 % sine clips at fast_hot.
     - serious
     - C_h is 48 CDAC units, vrefp 1.35 V and vrefn 0.45 V, and the hold node carries the
       same switch junction per unit as a CDAC plate (see C2).
     - ``make review-r3``: range at every corner (codes 0 and 255 at 100 %, no pinned
       code at 90 %, code_step_mv); beamform at fast_hot.
   * - R4
     - The main row's error budget did not close, and the comparator offset's spread of
       the late thresholds was missing.
     - serious
     - Budget from an arithmetic model; tracking time constant 0.45 ns and offset sigma
       2 mV as targets.
     - beamform at every corner; ``make review-r4`` and the locked row
       beamformed_conversion_mismatch: beamform at typical over five mismatch samples,
       1.07 to 2.19 LSB on the first circuit and met since R11's fixes (figures in the
       README); ``make review-r4-model``: the model at 36 phases of beamform's stimulus
       with the comparator offset at -3, 0 and +3 sigma, at every corner, worst 1.26 LSB
       at typical, 1.36 at slow_cold and 1.69 at fast_hot, where 6 of the 36 phases pass
       1.5 LSB (open; figures in the description of the real-number model, Offset sweep).
   * - R5
     - Three masked conversions after reset are one too few for delay 3.
     - serious
     - valid stays low for four conversions after reset and three after a delay change.
     - The logic bench (row logic_bench) on the real-number model: reset asserted in each
       of the ten cycles of a conversion and released, delays 3 and mixes, every valid code
       checked against samples taken after release, and valid against four masked
       conversions after reset and three after each delay change; the same in
       tests/rtl/tb_mb_sar_ctrl.sv with a behavioural comparator.
   * - R6
     - The comparator fired on a zero input at c9 and c0 fall and could stay metastable.
     - minor
     - cmp_en gates the comparator clock; the SR latch is forced to a known state while
       cmp_en is low.
     - beamform at every corner prints cmp_undecided_edges, the rising clock edges of the
       sixteen conversions at which cmp lies between 10 % and 90 % of vdd.
   * - R7
     - Decision 8 and the code register used the same edge.
     - minor
     - code and valid load at c0 rise of the next period; dac_pre is a falling-edge
       register, asserted at c9 fall and released at c1 fall.
     - The logic bench compares every valid code from the real-number model with the ideal
       code of the aligned sum, and checks dac_pre in every half cycle;
       tests/rtl/tb_mb_sar_ctrl.sv does the same with a behavioural SAR.
   * - R8
     - The logic's power was under-budgeted; the power stretch needs clock gating.
     - minor
     - Register groups are to be clock-gated; logic budget 300 uW.
     - Every register group but the phase counter runs from one of the kit's clock gates
       (sky130_fd_sc_hd__dlclkp). The power bench adds OpenROAD's report of the routed
       logic at 100 MHz, with activity from a simulation of the routed netlist, to the
       transistors' power and prints the clock, sequential and combinational parts (row
       power; figures in the datasheet, Power).
   * - R9
     - The SNDR stretch needs a quieter comparator.
     - minor
     - Noise target 0.45 mV rms at 85 C.
     - noise at every corner at 85 C; the sndr bench prints snr_db, noise_db and
       distortion_db apart from sndr_db (row sndr, met at every corner after the model's
       loads were taken from the core deck and bit 6 got a trim unit, 43.60 dB at fast_hot;
       design failure note on the model's SNDR).
   * - C1
     - A comparator decision that changes at its capture edge can set both or neither of a
       bit's enables when par and anti are separate registers sampling cmp and its inverse.
     - serious
     - Each decision is captured in one register, and par, anti and the code bit are all
       derived from it.
     - tests/rtl/tb_mb_sar_ctrl.sv: every third conversion the comparator changes in the
       capture time step, and after every edge exactly as many bits are connected as
       the cycle calls for, none both ways. Icarus registers always agree, so the test
       shows the structure, not a metastable flip-flop.
   * - C2
     - Switch junctions on a 2.6 fF CDAC unit add weight that the MIM does not track, so
       bit ratios break or the code step moves at the capacitor corners.
     - serious
     - Each bit's plate switches are 2^i copies of one unit slice, so every unit carries
       the same junction; the hold node carries 48 times that slice's junction as
       minimum dummy devices of the same kinds.
     - cdac_weights at every corner (weight_error_lsb, msb_margin_lsb); range at every
       corner (code_step_mv); track_step for the cost in tracking time.
   * - R10
     - A CDAC enable, formed after two registers that switch on one edge, can pulse the
       wrong way for 40 to 90 ps, and a 100 ps pulse on bit 2 moved the residue by 1.6 LSB.
     - serious
     - Every CDAC control input passes mb_cdac_filter, the input ANDed with a copy delayed
       by 0.45 to 1.1 ns over the corners, so a pulse shorter than that never reaches a boot
       gate and a release passes at once.
     - cdac_glitch at every corner: a 0.1, 0.2 and 0.3 ns pulse on the wrong enable of bits
       0 to 3 and 6 before the right one; rows cdac_glitch_move (at most 0.05 LSB: 0.0036,
       0.0009 and 0.0054 LSB at typical, slow_cold and fast_hot) and cdac_settling (at most
       0.1 LSB: 0.0028, 0.027 and 0.022, read at the comparator's delayed decision since
       R16). The flow bench
       simulates the routed netlist with its SDF at the slow and fast Liberty and counts
       every dac_par or dac_anti pulse shorter than a clock period less 1 ns (project row
       enable_pulses, 0 at both).
   * - R11
     - Under mismatch the main row failed (1.07 to 2.19 LSB over five samples) from a
       pattern of cell offsets repeating every four conversions; the read and CDAC switches'
       bootstrap circuits drew charge from the floating node, and nothing set the node's
       common level.
     - serious
     - Measured first: cell_charge (one cell a node, -0.3, 0 and +0.3 V) and
       cell_sensitivity (devices ranked by offset per mV times their threshold sigma). Then
       the discharge device xdis 1.5 x 0.5 um, the read switches sized for their settling
       (1.68 um, cb = 3, xin 1 um long), a vcm pin with the reset setting each side to it
       through gates at the read switch's size, and each MIM array as one instance.
     - The locked row beamformed_conversion_mismatch (five samples at typical; figures in
       the README); rows cell_offset (0.55 element LSB sigma against 0.5, open in
       signoff/pending; first circuit 1.41) and cell_gain_spread (0.08 %); beamform prints
       pattern_lsb, the spread of the errors grouped by conversion mod 4; cdac_step and
       cdac_weights over eight samples (rows cdac_step_balance_mismatch, open, and
       cdac_msb_margin_mismatch, met).
   * - R12
     - code_step was 1440 / N for a whole count N, so one code moved it by 0.42 % and could
       cross the 6.0625 mV limit at slow_cold.
     - minor
     - benches/range_codes.tcl fits the input level against code plus the last residue
       over conversions 6 to 9, which places each input between its transition levels.
     - Row code_step at every corner; tests/range_codes.test: an ideal converter, the
       recorded run, and a full scale moved by 0.2 % each way, which moves the figure by
       0.2 % to within 0.01 %.
   * - R13
     - The plan's CPU estimate was four times short: beamform took 16 to 19 minutes a run,
       and CI with the mismatch samples would pass 40 minutes on eight cores.
     - minor
     - Each MIM array is one instance (m = N with mult = N, the kit's own mismatch scaling;
       the kit's MIM has no mf). The agreement row is judged on beamform's own run. The
       noise bench expands the core once for its three capacitance readings.
     - Not met: beamform takes about 30 minutes at typical on one thread (see the README and
       signoff/pending, review:r13:beamform_time, with the attempts), and CI's time is in the
       README.
   * - R14
     - The core's operating point failed with every input at its common mode, because the
       logic's bridges drove unknown outputs at half the supply.
     - minor
     - Every dac_bridge drives an unknown level low (out_undef = 0), and beamform's inputs
       can start quiet (parameter quiet).
     - Row quiet_start: range starts every element at its common mode for conversions 0
       to 3, and conversions 1 to 3 lie within 1 code of 128 at every corner (at most 2).
   * - R15
     - The comparator was judged at 0.9 V, but the node sat at 0.57 to 0.75 V at the
       decisions, where the comparator slows to 4.8 ns at 0.65 V at slow_cold.
     - serious
     - The reset sets the node's common level to vcm (R11); beamform prints the node's
       common mode at the decisions (cm_min_v, cm_max_v) at every corner.
     - comparator_speed, comparator_offset and noise run at 0.75 V, below the lowest
       common mode that beamform prints, and their project rows at 1.0 V, above the highest
       (comparator_speed_common_mode, comparator_offset_common_mode, noise_common_mode),
       all on the extracted comparator.
   * - R16
     - Found by the flow bench, not by a reviewer. The routed logic drives its enables up to
       2.68 ns after the clock pin's edge at the slow Liberty, against the 1 ns that the
       benches assumed, and at slow_cold the CDAC needs about 3.5 ns after its enable. With
       the decision at the falling edge, cdac_glitch's settling error was 56.7 LSB and
       beamform at slow_cold gave 2.73 LSB.
     - serious
     - The comparator's clock and enable pass mb_clock_delay (1.85 ns at slow_cold), the
       cosimulation delays the logic by 2.7 ns at every corner, and the flow budgets cmp at
       4.65 ns after the falling edge.
     - cdac_settling at the delayed decision at every corner; beamform at every corner with
       the 2.7 ns delay; the flow bench's setup slack with the new cmp budget (design
       failure note on the routed logic's clock-to-output).

Crossed corners
---------------

Each block's shortest bench ran once, outside CI, at the crossings of the specification's
ranges (`make review-crossed`, scripts/crossed_corners.toml, records in doc/review/crossed-*.txt;
schematic blocks, extracted comparator): ss at 85 C and 1.62 V with R and C high
(slow_hot), ff at -20 C and 1.98 V with R and C low (fast_cold), ff at 85 C and 1.62 V with R
and C low (fast_hot_low_supply), and ss and ff against the opposite R and C corner
(slow_rc_low: ss, 1.62 V, -20 C, R and C low; fast_rc_high: ff, 1.98 V, 85 C, R and C high).
The locked corners are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure (row, limit)
     - slow_hot
     - fast_cold
     - fast_hot_low_supply
     - slow_rc_low
     - fast_rc_high
     - Verdict
   * - boot_gate_ron: ron_max_ohm
     - 398.3
     - 174.2
     - 322.5
     - 360.3
     - 229.0
     - no row
   * - boot_gate_ron: vgc_over_vdd (boot_gate_stress, at most 1)
     - 1.159
     - 1.142
     - 1.157
     - 1.176
     - 1.130
     - missed, as at the locked corners; open in signoff/pending
   * - track_step: track_tau_ns (target 0.45 ns)
     - 0.651
     - 0.401
     - 0.437
     - 0.467
     - 0.572
     - target only, open as at slow_cold
   * - sum_reset: residue_positive_lsb (reset_residue, within 0.1)
     - 0.018
     - 0.004
     - 0.003
     - 0.018
     - 0.002
     - met
   * - cdac_step: step_mismatch_lsb (cdac_step_balance, within 0.1)
     - -0.014
     - -0.002
     - -0.001
     - -0.044
     - -0.001
     - met
   * - cdac_weights: msb_margin_lsb (cdac_msb_margin, at least 0)
     - 1.247
     - 1.498
     - 0.663
     - 1.871
     - 1.109
     - met
   * - comparator_speed at 0.75 V, ns (comparator_speed, at most 3)
     - 2.29
     - 1.51
     - 1.57
     - 2.78
     - 1.35
     - met
   * - comparator_speed at 1.0 V, ns (comparator_speed_common_mode, at most 3)
     - 1.66
     - 0.85
     - 1.19
     - 1.63
     - 0.91
     - met

Nothing stopped working at the crossings. These runs predate bit 6's trim unit in mb_cdac and
were not repeated after it. The boot gates' stress is over vdd there as at
every locked corner, and the tracking time constant misses its plan target at slow_hot,
slow_rc_low and fast_rc_high as it does at slow_cold; both were open already.

The code step rests on the hold capacitor's junctions tracking the CDAC unit's, so range,
the whole core with its logic, was also run at the two RC crossings, where the MIM and the
devices' junctions move apart (`signoff sim scripts/crossed_corners.toml range --corner
slow_rc_low,fast_rc_high --samples 0`, schematic blocks, extracted comparator): code_step
6.170 mV at slow_rc_low and 6.164 mV at fast_rc_high (limit 6.0625 to 6.4375 mV), codes 255
and 0 reached at full scale, no code pinned at 90 %, and the quiet start within 1 code of 128
at both, so all four range rows are met there. beamform was not run at the crossings.
