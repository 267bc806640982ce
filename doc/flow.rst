Trim logic through the OpenROAD flow
====================================

The trim search ``pa60_trim`` is taken from RTL to a routed GDS by the stock OpenROAD flow scripts
(ORFS, ``$FLOW_HOME``) on the ihp-sg13g2 platform. The flow bench ``benches/flow.py`` runs the flow
in its own run folder, times the routed block at the slow and fast corners with a 5% on-chip
variation derate, and prints the four figures of the flow rows. ``make flow`` runs the same script
in ``build/flow``. Nothing is written into the repository or into ``$FLOW_HOME``, and the platform
files are used where they lie.

The RTL is read from ``logic/pa60_trim.sv`` as it stands at run time, and the constraints name the
clock port alone and take every other port from ``all_inputs`` and ``all_outputs``, so a change of
the port list needs no change here.

Flow
----

The script runs ``make finish`` of the ORFS makefile with ``DESIGN_CONFIG=flow/config.mk``. This
covers synthesis (Yosys with the slang front end), floorplan, power grid, placement, clock tree
synthesis, global and detailed routing, fill cells and the final report, in which OpenRCX extracts
``6_final.spef`` with the platform's rules. The flow repairs setup and hold at both corners at once.

After the flow, one OpenSTA session for each corner (``flow/sta.tcl``) reads the final netlist
``6_final.v``, that corner's Liberty file alone, ``flow/constraint.sdc`` and the flow's SPEF, with
propagated clocks and recovery and removal checks enabled. It applies ``set_timing_derate -early
0.95`` and ``set_timing_derate -late 1.05`` (OpenSTA takes one of the two options for each command)
on every cell and net, and reports the worst setup and worst hold slack. The setup figure includes
recovery, and the hold figure includes removal.

The figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - source
   * - ``route_violations``
     - last ``Number of violations`` (DRT-0199) in ``5_2_route.log``, after the router's completion
       message
   * - ``slack_slow_ns``
     - the smaller of the worst setup and worst hold slack in the slow corner's session
   * - ``slack_fast_ns``
     - the same in the fast corner's session
   * - ``derate_pct``
     - the smaller of the early and late derates, read back from the constraints that each session
       writes after applying them (``sta_slow.sdc``, ``sta_fast.sdc``)

A figure that is missing or unreadable stops the script with an error. An infinite slack (nothing
timed) counts as unreadable. The parsers are tested in ``tests/test_flow_parse.py``.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``CORNERS``
     - slow fast
     - repair at both corners, not only the typical one
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``, ``sg13g2_stdcell_fast_1p32V_m40C.lib``
     - the platform's own corner files
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - covers the derate, which the flow does not apply
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 also binds the clock tree
   * - ``DIE_AREA``, ``CORE_AREA``
     - 150 um square, core 20 um to 130 um
     - the power ring needs a core of about 100 um and 20 um of margin
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - pitches 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
     - the platform's tracks miss the cell grid
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - the decap cells break rule M1.b
   * - ``OR_SEED``
     - 1
     - repeatable detailed routing
   * - ``NUM_CORES``
     - 2
     - the CI budget counts every core

The constraints are a 100 ns clock on ``clk``, 20 ns input and output delays on every other port
(``rst_n`` included), an ``sg13g2_buf_4`` driving every input, 10 fF on every output and a maximum
fanout of 8. The parasitics are the flow's nominal extraction at both corners, because the
platform has one set of RCX rules. ``TMPDIR`` is set to ``/tmp`` for the flow, because Yosys's ABC
can hang under a long temporary path.

Results
-------

The figures below come from ``signoff sim signoff/pa60.toml flow --corner tt --out
/tmp/runs/flow/2``, run on the RTL with the ``fuse_valid`` and ``fuse_code`` inputs. An earlier run
(``/tmp/runs/flow/1``) printed the same figures.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - standard cells, fill excluded
     - 147 (21 flip-flops, 83 multi-input gates, 10 inverters, 25 repair buffers, 5 clock buffers,
       3 clock inverters)
   * - cell area
     - 2119.2 um2, 18% of the core
   * - route violations
     - 0
   * - slow corner, worst setup and hold slack
     - 79.0574 ns, 0.2905 ns
   * - fast corner, worst setup and hold slack
     - 79.6077 ns, 0.1226 ns
   * - derate read back
     - 5.00%
   * - CPU time, whole bench
     - 59.6 s (49.1 s user, 10.5 s system)
   * - wall time, whole bench
     - 49.6 s

The worst hold path at both corners is the start synchronizer (``start_sync`` to ``start_last``).
The setup slack is large because the block runs on the 100 ns tester clock.

LVS is not run
--------------

The script stops at ``make finish``, short of the flow's ``make lvs``, because that target fails as
installed on this machine (recorded in the shared tool notes, not run again here). The script says so
in a printed line. The routed block is therefore checked for routing violations and timing, not for
layout against schematic.
