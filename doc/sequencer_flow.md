# CUNA sequencer through the stock OpenROAD flow

## 1 Scope

The frame sequencer rtl/cuna_seq.sv (READ_CYCLES = 3) is taken from RTL to a
routed sky130hd layout by the kit's stock OpenROAD flow (ORFS, in $FLOW_HOME),
then timed afresh from the routed layout at the slow and the fast corner, one
corner at a time. Three figures come out and feed the rows sequencer_route,
sequencer_setup and sequencer_hold through the bench seq_flow.

| Item                 | Setting                                                          |
|----------------------|------------------------------------------------------------------|
| Kit, flow            | sky130hd, ORFS `finish` target, design name cuna_seq             |
| Front end            | Yosys with slang (SYNTH_HDL_FRONTEND = slang), typical Liberty   |
| Repair corners       | CORNERS = slow fast: ss_100C_1v60 and ff_n40C_1v95, HOLD_SLACK_MARGIN = 0.1 ns |
| Repair after the tree| SKIP_CTS_REPAIR_TIMING = 1; flow/post_cts.tcl sets ::clock_tree_built, reads the SDC again, repair_timing_helper, detailed_placement |
| Tie cells            | conb_1 padded one site each side before each legalisation (npc.2); the netlist has none at present |
| Floorplan            | CORE_UTILIZATION = 30, PLACE_DENSITY = 0.55: die 74.4 x 74.4 um  |
| Cores                | NUM_CORES = 2; one run takes about 1.5 minutes                   |

## 2 Running it

| Command                       | Work folder              | Prints                                                  |
|-------------------------------|--------------------------|---------------------------------------------------------|
| `make seq-flow`               | build/flow/main          | `violations`, `setup_slack_ns`, `hold_slack_ns`, nothing else |
| `make flow-period-sweep`      | build/flow/sweep/pP      | a row for each period, then `shortest_closing_period_ns` |

flow/run.sh empties its work folder, runs the flow there (WORK_HOME), keeps the
tools' own state (KLayout, Yosys history, Qt runtime folder) inside it, and
writes nothing into $FLOW_HOME. Its log is build/flow/main/flow.log, the STA
log build/flow/main/sta.log. The sweep's periods are SEQ_SWEEP_PERIODS in
mk/flow.mk (20 10 5 4 3 2.5 2 ns).

The figures:

- violations: the detailed router's DRC violations (reports/.../5_route_drc.rpt)
  plus the nets that the antenna check after routing lists (drt_antennas.log).
  tools/flow_report.py checks both counts against the last totals in the route log.
- setup_slack_ns, hold_slack_ns: worst over the two corners of flow/sta_corners.tcl,
  which reads 6_final.odb, extracts parasitics with the kit's OpenRCX rules (max
  RC at slow, min RC at fast), reads flow/constraint.sdc with the tree built
  and clocks propagated, sets a derate of 0.95 early and 1.05 late, and fails
  unless check_setup is clean. Setup includes recovery, hold includes removal.

## 3 Constraints

| Constraint        | Value                                                             |
|-------------------|-------------------------------------------------------------------|
| Clock             | clk, 1000 ns (1 MHz); SEQ_PERIOD_NS overrides it for the sweep    |
| Uncertainty       | 0.2 ns setup, 0.05 ns hold                                         |
| Inputs            | tint[7:0], rst_n: 20% of the period max, 0 min, driven by buf_4   |
| Outputs           | rst shr shs sel fast addr[4:0]: 20% of the period max, 0 min, 10 fF |
| Reference         | port delays count from the registers' mean clock arrival once the tree exists (/opt/signoff/sdc.tcl, at_mean_arrival) |

rst_n is timed as a synchronous input (recovery and removal), which assumes
that it is released by a reset synchroniser in the clock's domain outside the
block. The port budgets scale with the period, so the sweep keeps the same
share of each cycle for the outside world.

## 4 Results at 1 MHz

From `make -s --no-print-directory -f Makefile -f mk/flow.mk seq-flow` in
/work/main on 2026-12-23 (working tree over commit 75d0406; rtl/cuna_seq.sv as
committed in ce9dd03; the flow files were not yet committed). A second run
from a copy of the tree with an empty HOME printed the same three figures, and
`signoff sim signoff/cuna.toml seq_flow --corner tt_27C_1v80` read them in that
copy with mk/flow.mk included.

| Figure                      | Slow (ss_100C_1v60, max RC) | Fast (ff_n40C_1v95, min RC) | Worst    |
|-----------------------------|-----------------------------|-----------------------------|----------|
| Routing and antenna violations | -                        | -                           | 0        |
| Setup slack (ns)            | 797.8392                    | 799.0419                    | 797.8392 |
| Hold slack (ns)             | 0.4324                      | 0.1151                      | 0.1151   |

The worst setup check is the recovery of count[4] from rst_n; the worst hold
check is tint[0] into tint_frame[0] at the fast corner. The layout has 32
flip-flops, 105 other logic cells, 22 buffers from port buffering and timing repair, and 8 clock-tree cells
(1998 um^2, 41% of the 4880 um^2 core), and 2501 um of signal wire.

## 5 Period sweep

From `make -s --no-print-directory -f Makefile -f mk/flow.mk flow-period-sweep`
in /work/main on 2026-12-23, same tree as section 4; each period in its own
folder build/flow/sweep/pP, table in build/flow/sweep/summary.txt. An earlier
sweep with the same flow files, before the STA script gained its check_setup
guard and the tool-state folders moved into the work folder, gave the same
figures to the last digit.

| Period (ns) | Violations | Setup slow | Setup fast | Hold slow | Hold fast | Cell area (um^2) | Verdict |
|-------------|------------|------------|------------|-----------|-----------|------------------|---------|
| 1000 (product, section 4) | 0 | 797.8392 | 799.0419 | 0.4324 | 0.1151 | 1998 | closes |
| 20          | 0          | 13.8318    | 15.0398    | 0.4336    | 0.1157    | 1972             | closes  |
| 10          | 0          | 3.9542     | 7.0354     | 0.4340    | 0.1154    | 1964             | closes  |
| 5           | 0          | 0.0522     | 3.0446     | 0.4325    | 0.1150    | 2190             | closes  |
| 4           | 0          | -0.9509    | 2.2161     | 0.4331    | 0.1125    | 2462             | misses  |
| 3           | 0          | -1.9159    | 1.2240     | -0.3849   | -0.0936   | 2569             | misses  |
| 2.5         | 0          | -2.3452    | 0.7196     | -0.4312   | -0.1207   | 2634             | misses  |
| 2           | 0          | -2.8904    | 0.2202     | -0.4250   | -0.1164   | 2648             | misses  |

The shortest period that closes, of those run, is 5 ns (200 MHz), 200 times
the product clock. At 4 ns the path that fails is inside the block: count[0]
through the decrementer's half-adder chain and the addr decode into addr[3],
about 4.5 ns at the slow corner. From 3 ns down the flow stops repairing hold
once setup cannot be met, so hold fails as well. No period left a routing or
antenna violation. Periods between 4 and 5 ns were not run.

## 6 Limits of these figures

- These are the flow's own figures with an STA of the project's own; the
  sequencer has no block configuration, so signoff's timing, layout and deck
  checks have not been run on this layout.
- The slow corner's 1.60 V lies below the product's 1.7 V floor, so the setup
  figures are conservative there; the fast corner is -40 C at 1.95 V.
- The antenna count trusts the LEF's antenna values of the standard cells; no
  macro is involved.
