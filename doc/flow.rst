Logic flow
==========

mb_sar_ctrl is placed and routed by the stock OpenROAD flow scripts on the sky130hd platform.
flow/mb_sar_ctrl.tcl writes the flow's configuration into build/flow and runs it to the
routed, extracted design (``make flow``, which ``make check`` runs before signoff). Nothing
that the flow writes is committed. The flow bench (benches/flow.tcl) then times the routed
design, counts its layout violations and simulates its netlist with SDF, and the power bench
takes the logic's power from the same build.

Constraints
-----------

flow/mb_sar_ctrl.sdc holds one clock and the port budgets. Port delays count from the edge at
the clk pin, because the comparator and the analog core take their clock from that pin and
not from the logic's tree.

=================================== ============================================================
Constraint                          Value
=================================== ============================================================
clk                                 10 ns (100 MHz), uncertainty 0.2 ns setup and 0.05 ns hold
derate                              0.95 early and 1.05 late, on cell and net delays
cmp                                 arrives within 4.65 ns of the falling edge (mb_clock_delay's
                                    1.85 ns and a 2.8 ns decision at the slow corner) and holds
                                    until the next decision
rst_n, delay0 .. delay2             asynchronous, 2 ns setup bound, no hold check
outputs                             at most 3 ns after their edge (trk and dac_pre after the
                                    falling edge, the others after the rising edge), no earlier
                                    than the edge
drive and load                      inputs driven by sky130_fd_sc_hd__buf_4, outputs loaded by
                                    10 fF
=================================== ============================================================

The transistor benches delay the cosimulated logic's outputs by 2.7 ns, the routed logic's
clock-to-output at the slow Liberty with its derate rounded up, at every corner. The
comparator evaluates from the falling edge delayed by mb_clock_delay, so a CDAC bit has the
half cycle less the clock-to-output plus that delay to settle before the next decision, and
cdac_settling is measured at that instant.

Flow settings
-------------

======================================= ========================================================
Setting                                 Value and reason
======================================= ========================================================
CORNERS                                 slow and fast, with SLOW_LIB_FILES
                                        sky130_fd_sc_hd__ss_n40C_1v60 and FAST_LIB_FILES
                                        sky130_fd_sc_hd__ff_n40C_1v95 from the PDK, so that the
                                        flow repairs both corners
SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN   0.1 ns each, so that the bench's own extraction and
                                        timing keep positive slack
SYNTH_HDL_FRONTEND                      slang
CORE_UTILIZATION, PLACE_DENSITY         35 % and 0.6
DONT_BUFFER_PORTS                       1, because every port meets an input inverter of the
                                        analog core or a pin of the IP
CTS_ARGS                                tree on clk alone from sky130_fd_sc_hd__clkbuf_2 and
                                        clkbuf_4, without insertion-delay balancing or dummy
                                        loads; each clock gate drives its group directly
PRE_DETAIL_PLACE_TCL                    flow/conb_padding.tcl, also as PRE_CTS_TCL and
                                        PRE_GLOBAL_ROUTE_TCL, keeps one site clear on each side
                                        of conb_1 at every legalisation, because conb_1 beside
                                        some cells breaks npc.2
NUM_CORES                               3
======================================= ========================================================

The slow Liberty is the kit's closest to the specification's slow corner (1.62 V, -20 C), at
a lower supply and temperature. The clock gates are kit cells instantiated in the RTL, and
their sizes (dlclkp_4 for the four large groups, dlclkp_2 for the falling-edge group and
dlclkp_1 for the reset synchroniser) follow their fanout.

Flow bench
----------

The bench reads the routed database and the flow's own extraction (OpenRCX, one set of
parasitics for both corners) into one OpenROAD session with the slow and fast Liberty, sets
the 5 % derate again over the constraints, and prints the worst setup and hold slack of each
corner, recovery, removal and clock-gate checks included, and the worse of the two. It fails
when check_setup reports any unconstrained or unclocked path. Violations are the detailed
router's DRC markers, the antenna checker's violations and the signal nets with two or more
pins and no routing, each printed apart and summed. A missing build, report or figure fails
the bench.

The routed netlist (6_final.v) is then simulated in Icarus with the kit's timing models and
an SDF of each corner, written by OpenSTA without the derate. A behavioural comparator
decides the sign of a sum that changes every conversion, so that the decisions flip, and the
testbench counts every dac_par or dac_anti pulse, high or low, shorter than a clock period
less 1 ns (benches/cosim/mb_pulse_counter.sv, tested by tests/rtl/tb_mb_pulse_counter.sv). A
legal enable lasts whole periods, and its rise and fall delays differ by far less than 1 ns.
The run also checks every valid code against the ideal code of its sum and records the
latest enable edge after the clock. It fails on any SDF or VPI error, on fewer than 15
valid codes, and when the enables follow the clock by under 50 ps, which means that no delay
was annotated.

Two limits of this simulation are known. Icarus applies the cells' path delays inertially,
so a pulse shorter than a gate's own delay inside the netlist does not reach the outputs, as
it would not in the cell. Icarus can't annotate a wire delay on a net that is also an output
port, so those wire delays (a few picoseconds) are dropped. Icarus does not simulate timing
checks, which STA covers.

Results
-------

The figures below come from the build of ``make flow`` and from
``signoff sim signoff/mitral_beam.toml flow --corner typical --samples 0`` on it, with the
comparator's input budget of 4.65 ns. They are from the routed layout, extracted by OpenRCX.

================================== ==========================================================
Figure                             Value
================================== ==========================================================
setup slack                        0.120 ns at the slow corner, 0.243 ns at the fast corner
hold slack                         0.518 ns at the slow corner, 0.120 ns at the fast corner
clock to output (STA, slow)        2.58 ns, worst output, derate included
enable delay in the SDF run        2.45 ns slow, 0.79 ns fast, latest enable edge after clk
router DRC markers                 0
antenna violations                 0
open nets                          0
short enable pulses                0 at the slow corner, 0 at the fast corner
gate-level code errors             0 (21 valid codes slow, 22 fast, of 26 conversions)
cells                              232, of which 72 flip-flops and 6 clock gates
cell area                          3071.7 um2 without fill and taps
core area                          8216.6 um2
flow time                          248 s wall on three cores
================================== ==========================================================

The platform's KLayout DRC deck (``make drc`` of the flow scripts on the same build, outside
the bench) found no marker in the GDS.

Power
-----

The power bench reads the same build at the typical Liberty (sky130_fd_sc_hd__tt_025C_1v80)
with the flow's extraction. In its own run it writes an SDF at that corner, simulates the
routed netlist in Icarus over 20 whole conversions after reset and the masked conversions,
and hands the VCD to OpenROAD's report_power. Every pin of the netlist takes its activity
from the simulation, or the bench fails.

The figures below come from the power bench in the CI run of this design (``.ci/run``), on
the build of that run. The analog part is that bench's transistor run (schematic blocks,
extracted comparator), with the comparator's clock delay in place.

============================ =========== ================================================
Part                         Power (uW)  Contents
============================ =========== ================================================
clock                        85.2        clock gates, clock buffers and the clock inverter
sequential                   130.8       72 flip-flops, their clock pins included
combinational                65.5        decode, enables, counters and hold buffers
logic                        281.5
analog                       122.3       supply 115.0 uW, references and vcm 7.30 uW
total                        403.8       the specification's limit is 600 uW
============================ =========== ================================================

The stretch of 300 uW is missed, because with the analog part at 122 uW it would need the
logic near 178 uW, about 100 uW less. In an earlier run of the same bench (278.8 uW of logic,
before the comparator's input budget changed) the internal power of the flip-flops was
118 uW and of the clock network 43 uW, spent at every edge that reaches them, and the clock
nets' own switching added 42 uW. Reaching the stretch would take fewer clocked bits rather
than more gating: the 24 one-hot track and read registers can be decoded from the write
pointer and the delays in gates that are glitch-free where a boot gate follows them, and the
delay synchronisers can run once a period. The comparator's clock delay line adds about
18 uW of analog supply (the design failure note on the routed logic's clock-to-output), which
a line with faster edges would cut. None of these was tried.
