Wake-up sequencer
=================

The sequencer (``rtl/sequencer.sv``) keeps the integrators in reset after a power-down release. pd
clears every flop at once, so rst is high and ready low for as long as pd is high. After pd falls, a
two-stage synchroniser passes the release into the clk domain and a 5-bit counter runs from 1 to
hold, so ready rises and rst falls on the (hold + 2)-th rising edge of clk after the release. hold is
static and set to 20 to 31 on the macro's pins. The filter's benches simulate the netlist that
``scripts/synth_sequencer.tcl`` makes from the same source, on the kit's transistors.

Logic testbench
---------------

``benches/logic/sequencer_tb.sv`` runs the RTL in Icarus against a reference model that only counts
rising edges of clk since pd last fell and expects ready from the (hold + 2)-th edge. It compares rst
and ready with the model 1 ns before every rising edge and 1 ns after every change of pd, and prints
one line per mismatch. For each hold of 20, 25 and 31 it covers:

- a release at 10, 30, 50, 70 and 90% of the clock period, each followed by a full count and pd
  asserted again while ready is high;
- pd asserted again after edge 1, 2, 10, hold and hold + 1 of a count, then a new release and a full
  count;
- a pd pulse of about 20 ns between two edges;
- a second release after pd has been held high for several cycles.

That is 1708 checks, 117 of them with ready expected high. A run in which fewer checks were made
than clock edges and pd changes occurred counts as a failure, so a bench that stopped early cannot
pass. ``scripts/logic_bench.sh bench`` prints ``failures = N`` for the ``sequencer_bench`` row.

Reset test
----------

``benches/logic/sequencer_reset_tb.sv`` starts the RTL with every flop unknown and checks that rst
and ready are known from 1 ns after pd rises: with the clock stopped low (so a clear that waits for a
clock edge shows), with the clock running, with the clock stopped high, and around every edge from
the release through ready. It makes 69 checks, and counts as unknown a run whose outputs were already
known before pd or which did not reach ready. ``scripts/logic_bench.sh reset`` prints
``unknowns = N`` for the ``sequencer_reset`` row.

Each bench stops itself after a fixed number of clock periods, and the script fails if Icarus fails,
if the bench stops on ``$fatal`` or if its figure line is missing.

Place and route
---------------

``scripts/flow_sequencer.sh`` takes the RTL through the kit's stock OpenROAD flow on sky130hd
(``flow/sequencer/config.mk``), repairing at the slow (``ss_n40C_1v60``) and the fast
(``ff_n40C_1v95``) Liberty corner, and then judges timing in one openroad session per corner with the
routed netlist, the flow's extracted parasitics and a 5% derate (``scripts/sta_corner.tcl``). The
clock is 100 ns. pd is asynchronous and reaches the counter only through the synchroniser, so it has
a loose 50 ns bound and no hold check, and hold is a static pin with no timed path. The outputs are
budgeted 20 ns before the next edge.

In the CI run of 4c456ae (and in an earlier ``signoff sim signoff/pohlowpass.toml seq_flow --corner
tt``, 88 s of wall time on 2 cores, with the same figures), the flow placed 47 cells (35 from its own synthesis, 8 port
buffers and 4 clock-tree cells, taps and fillers not counted) in a 40 by 40 um core, 1506.4 um2 after
snapping to the sites, and routed them with no DRC or antenna violation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack
     - Worst hold slack
   * - slow
     - 49.350 ns
     - 0.612 ns
   * - fast
     - 49.787 ns
     - 0.146 ns

The worst setup slack at both corners is on the 50 ns bound of pd, and the clock-to-output paths
have about 79 ns. ``sequencer_slack`` takes the worst of all four, 0.146 ns of hold at the fast
corner. Both sessions read the flow's one nominal extraction, so the fast corner's hold is not judged
on minimum RC.

Planted fault
-------------

``tests/faults/hold_count_from_zero.patch`` clears the counter to 0 instead of 1, so ready comes one
edge late. signoff applies it to a copy and runs ``make logic``, which must fail with the bench's
mismatch line for a late ready. Applied by hand it gave ``failures = 39``, every full count of the
bench, and ``signoff run signoff/pohlowpass.toml --only faults`` passed the fault. The fault runs the
bench through make rather than on its spec row: with the fault on its spec row, a run here first
started every spec row's simulations on a clean copy (dc, thd, wakeup and the rest), which would
double CI's core time.
