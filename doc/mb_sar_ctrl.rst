Conversion control
==================

mb_sar_ctrl (rtl/mb_sar_ctrl.sv) sequences the twelve track-and-hold cells and runs the
successive approximation from the 100 MHz clock. One conversion takes cycles c0 to c9;
cycle cX starts at the rising edge at which the phase counter becomes X. The counter and
a write pointer advance at the period boundary, so in period n the banks write cell
n mod 4 and element k reads cell (n - delay_k) mod 4.

Ports
-----

=================== ========= ===================================================
Port                Direction Description
=================== ========= ===================================================
clk                 in        100 MHz; the sample rate is clk / 10
rst_n               in        asynchronous assert, synchronous release (two flops)
delay0 .. delay2    in        element delay in sample periods, synchronised by two
                              flops and taken at a period boundary
cmp                 in        comparator decision, high when sump is above sumn
trk[11:0]           out       track enable of cell 4 k + c (element k, cell c)
rd[11:0]            out       read enable, same numbering
sum_rst             out       summing-node reset
dac_pre             out       CDAC precharge
dac_par[6:0]        out       bit i connected in parallel
dac_anti[6:0]       out       bit i connected anti-parallel
cmp_en              out       comparator enable
code[7:0], valid    out       offset-binary code and its qualifier
=================== ========= ===================================================

Timing
------

================== ============= ============= =========================================
Signal             Asserted      Released      Notes
================== ============= ============= =========================================
trk (cell written) c9 fall       c0 fall       falling-edge register; the cell holds
                                               its input when trk falls
dac_pre            c9 fall       c1 fall       falling-edge register
rd (three cells)   c1 rise       c9 rise
sum_rst            c9 rise       c0 rise
cmp_en             c1 rise       c9 rise       comparator fires at c1 fall to c8 fall
decision j (1..8)  c(1+j) fall                 captured at c(2+j) rise
dac_par/anti[7-j]  c(2+j) rise   c9 rise       from decision j, j = 1..7
code, valid        c0 rise       c0 rise       set at the next period's c0, held one period
================== ============= ============= =========================================

Clock gating
------------

Every register group except the phase counter is clocked through a kit clock gate
(sky130_fd_sc_hd__dlclkp), which passes only the edges at which the group can change. The
gate latches its enable while its clock is low and holds it while the clock is high, so the
gated clock has no glitch however late the phase decode settles. Each gate drives its group's
clock pins directly, so its drive strength follows the group's fanout. The registers keep
their own conditions, and the gating changes no output in any cycle.

================== ============================= ============ ==============================
Group              Registers                     Gate         Edges passed in each period
================== ============================= ============ ==============================
reset synchroniser rst_meta, rst_sync            dlclkp_1     every rising edge while
                                                              rst_sync is low
phase counter      phase                         none         every rising edge
delay pins         delay_meta, delay_sync        dlclkp_4     rising edges that start c8, c9
period             write_cell, delay_now, code,  dlclkp_4     rising edge that starts c0
                   valid, mask
control            rd, sum_rst, cmp_en           dlclkp_4     rising edges that start c1, c9
                                                              and c0
approximation      decision, connect             dlclkp_4     rising edges that start c2 to
                                                              c9
falling edge       trk, dac_pre                  dlclkp_2     falling edges in c9, c0 and c1
================== ============================= ============ ==============================

The falling-edge group's gate runs on the inverted clock, so its enable is taken while clk is
high and the path from the phase counter has half a cycle. The delay pins are sampled at the
edge that starts c8 and passed on at the edge that starts c9, exactly as the free-running
pair did, so a pin still takes effect at the same period boundary. The reset synchroniser's
gate closes once rst_sync is high and opens again as soon as rst_n clears it.

Decision j lands in bit 8 - j of one decision register, and bit 7 - j of the CDAC is
connected from it: anti when the decision is 1 (the residue is positive and the bit's
charge is subtracted) and par when it is 0. par, anti and the code bit come from that one
register and a shared connection enable, so a comparator output that changes at the
capture edge leaves exactly one of a bit's enables high once the register has settled.
The code register loads the decision register at c0 rise of the next period.

valid stays low for the first four conversions after reset, because the track window of
period 0 lies inside reset and delay 3 reads that stale cell in conversion 3, and for
three conversions after the delays change, because a longer delay points at cells that
have already been read. When both happen together the longer mask wins.

Verification
------------

The logic bench (benches/logic/tb_logic.sv) connects mb_sar_ctrl to the real-number core
model mb_core_model with its ideal parameters (model/ideal.params). The control lines
reach the model without delay, except that dac_par and dac_anti pass a 0.3 ns
minimum-pulse filter in the bench, as they pass mb_cdac_filter in the circuit. In zero
delay a bit's enable computed from the old decision can pulse for a single time step at a
capture edge, and the model would take that pulse as a connection. The bench counts these
pulses.

Each element input steps to a new value at c4 fall and holds it through the next track
window. Every value lies 1/6 LSB above a whole element LSB, so the aligned sum of three
lies at least a sixth of a code step from any threshold and the expected code is exact.
The bench takes its period grid from the first fall of sum_rst after reset and checks
the outputs 1 ns after every clock edge.

.. list-table:: Checks of the logic bench
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Rule
   * - Always
     - No cell tracks while it is read, no bit is connected both ways (before the filter
       after each edge, and after it at every change), no bit is connected during
       precharge, and the node is not reset while cells are read. In reset every control
       output and valid are low.
   * - Sequencing
     - trk, rd, sum_rst, dac_pre, cmp_en and the set of connected bits match the timing
       table in every half cycle. trk opens cell n mod 4 and rd opens cell
       (n - d_k) mod 4 of each element.
   * - Delays
     - The pins at the rising edge two cycles before a period boundary take effect at that
       boundary. The first boundary comes at most 12 rising edges after reset is released.
   * - valid
     - valid is low for conversions 0 to 3 after reset and for the three conversions that
       start at each change of the delays in force, and high otherwise. A valid conversion
       never reads a sample taken before reset was released or one that was read before.
   * - Code
     - Every valid code equals 128 + floor(sum / (3 LSB)), clamped to 0 and 255, where the
       sum adds each element's input at c0 fall of period n - d_k. The direction of every
       connected bit agrees with that code. code and valid hold for a whole period.

.. list-table:: Cases of the logic bench
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Stimulus
   * - power_up
     - reset from time zero, delays 0
   * - reset_cycle_0 to reset_cycle_9
     - reset asserted in cycle c0 to c9 of a running conversion, held for 3 to 12 cycles
       and released after a rising or a falling edge, with delays (3, k mod 4,
       (k + 2) mod 4) set during reset
   * - reset_all_delays_3
     - the same with every delay at 3
   * - delays_from_reset and delays_D0_D1_D2
     - all 64 settings in turn without reset, each changed in a different half cycle of
       the period and held for seven periods
   * - delay_change_in_mask, delay_pins_glitch
     - changes one and two periods apart, two changes within one period, and a pin that
       holds a new value for one cycle across the edge at which it is sampled
   * - overrange_positive, overrange_negative, overrange_mixed, full_scale_edges,
       overrange_after_reset
     - element inputs up to 150 % of full scale, so codes clamp at 0 and 255 while valid
       keeps its pattern
   * - in_range_tail
     - inputs within full scale again

A failing check prints its case, time and values, up to five lines for each case, and
every case with a failure is listed by name with its count.

The reset test (benches/logic/tb_reset.sv) runs mb_sar_ctrl alone and counts every
output that holds an unknown or floating bit 1 ns after any clock edge from the first
assertion of reset on. All inputs start unknown. During reset the delay pins and cmp are
driven unknown, floating or known and the clock unknown or floating, and every input
turns known in the time step that releases reset. A reset pulse shorter than a clock
cycle is included.

tests/rtl/tb_mb_sar_ctrl.sv, the earlier bench with a behavioural comparator, stays in
``make test-rtl``. Every third conversion its comparator changes its output in the
capture time step, which the model cannot be made to do. Icarus registers always agree,
so this shows the single-register structure and not a metastable flip-flop. Its other
checks are all in the logic bench.

The command bench logic (benches/logic.tcl) builds both benches from source with the
kit's cell models and prints the figures of the rows logic_bench, logic_bench_checks and
logic_reset. ``make test-logic``, part of ``make test-rtl``, runs the same benches and
stops on any failure. The figures below are from ``signoff sim signoff/mitral_beam.toml
logic --corner typical --samples 0`` on the clock-gated RTL and the ideal model. No
transistor or gate-level netlist takes part.

.. list-table:: Last run of the logic benches (RTL and ideal real-number model)
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Limit
     - Value
   * - failures of the logic bench
     - 0
     - 0
   * - checks of the logic bench
     - at least 100
     - 176,145
   * - unknown outputs after reset
     - 0
     - 0
   * - valid codes compared, of which at 0 and at 255
     -
     - 462 (12 at 0, 13 at 255)
   * - zero-width enable pulses removed by the filter
     -
     - 1,245
   * - samples of the reset test (one output port at one instant)
     -
     - 17,946
   * - tests/rtl/tb_mb_sar_ctrl.sv checks, failures
     -
     - 24,839, none failed

The planted fault read_pointer (tests/faults/read_pointer.patch) decodes the read pointer
as (n - d + 1) mod 4. Applied to a copy of the project, it gave 18,094 failed checks in
all 85 cases of the logic bench, with the other two figures unchanged.

In the transistor benches the logic runs inside ngspice's d_cosim on Icarus through
benches/cosim/mb_sar_cosim.sv, with its outputs delayed by 2.7 ns, the routed logic's
clock-to-output at the slow Liberty (flow description), and bridged with 100 ps edges at the
corner's supply. The wrapper has one input vector and two output vectors of
24 and 26 bits, because the Icarus bridge stalls on a port wider than 32 bits. Because the
clock gates are kit cells, every Icarus build of the logic compiles the kit's functional
cell models from the PDK (primitives.v and sky130_fd_sc_hd.v, with FUNCTIONAL defined).

The routed logic is described in the flow description.
