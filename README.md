# CUNA

CUNA is a low-noise integrating readout channel for an infrared focal plane,
designed at transistor level on the SKY130 PDK. The detector integrates its
photocurrent on the gate of a PMOS common-source cascode (CSC) amplifier,
whose gain of about 40 divides the noise of everything after it. A switched-
capacitor CDS stage with a gain of two removes the reset level, and a native
source follower drives a 2 pF column. A SystemVerilog sequencer runs the
frame. The channel works from 1.7 to 1.9 V and from -40 to 85 C.

## 1 Block diagram

The signal path runs left to right, with the sequencer's controls above it.

```
  rst            shr              shs                    sel
   |              |                |                      |
 det --+--[cuna_reset]--vrst       |                      |
       |                |          v                      v
       +--[cuna_csc]--csc--[S_in]--C1--+--[cuna_ota]--cds--[cuna_buf]-- col (2 pF)
       |     ^   ^   ^                 |        |
    0.5 pF  vbn vcasp vclp             +--C2----+   S_clamp and C2 return through fb
             |   |
        [cuna_hold] x3 <-- csc (load gate), vcasp through [cuna_follow] and vcm from [cuna_bias] <-- iref
```

| Block         | File                     | Content                                                        |
|---------------|--------------------------|----------------------------------------------------------------|
| cuna_reset    | cells/cuna_reset.spice   | Low-threshold PMOS reset switch with a charge-injection dummy   |
| cuna_csc      | cells/cuna_csc.spice     | Degenerated PMOS input, PMOS cascode, degenerated NMOS load, poly load, MIM output load, clamp |
| cuna_hold     | cells/cuna_hold.spice    | Per-channel sample-and-hold of the load gate, the cascode bias and vcm |
| cuna_bias     | cells/cuna_bias.spice    | Reference mirrors, constant-gm reference, replica loop for vrst, reference string |
| cuna_follow   | cells/cuna_follow.spice  | Unity follower that refills the cascode bias holds              |
| cuna_ota      | cells/cuna_ota.spice     | Folded-cascode OTA with a MIM load                              |
| cuna_cds      | cells/cuna_cds.spice     | OTA, C1 of two and C2 of one 1 pF MIM unit with dummies, switches |
| cuna_buf      | cells/cuna_buf.spice     | Wide native follower, select switch, gated sink                 |
| cuna_lane     | cells/cuna_lane.spice    | One channel's signal path with kit inverters driving each switch |
| cuna_channel  | cells/cuna_channel.spice | cuna_bias and one cuna_lane                                     |
| cuna_column32 | cells/cuna_column32.spice | cuna_bias, 32 cuna_lane and the address decoder                |
| cuna_sf       | cells/cuna_sf.spice      | Source-follower reference cell for the noise comparison only    |
| cuna_sf_lane  | cells/cuna_sf_lane.spice | cuna_lane with cuna_sf in place of cuna_csc                     |
| cuna_sf_channel | cells/cuna_sf_channel.spice | cuna_bias and one cuna_sf_lane                               |
| cuna_seq      | rtl/cuna_seq.sv          | Frame sequencer                                                 |
| cuna_channel  | model/cuna_channel.sv    | Real-number model of one channel                                |

The CSC current comes from a constant-gm reference of the input device's own
type and density with a poly resistor, so the CSC gain is a ratio of poly
resistors and stays between 36.0 and 40.0 over the corners, and full scale
converts at the shortest integration time at every corner. The load's gate is
sampled from the CSC output while rst is high, so the load is diode-connected
during reset and the CSC output after reset does not carry the replica's
mismatch times the gain. The cascode bias is sampled in the same phase,
vcm through Reset and Settle, and both are held through the CDS interval.
A follower in the
bias generator refills the cascode bias holds within each Reset, and vcm is
sampled from the reference string through Reset and Settle, so the channel
reads its first frame after a supply dip within 1 mV without a new
start-up.

Every analog block (cuna_reset, cuna_csc, cuna_cds, cuna_bias, cuna_hold and
cuna_buf) is drawn in Magic by layout/CELL.tcl, which also writes its LEF
abstract. Each has its own configuration signoff/CELL.toml (DRC, LVS, the
LEF check and one row on the block alone), and every channel bench
simulates their extracted netlists. The rows of the 1x32 column are signed
off by signoff/cuna_column.toml, beside the channel's signoff/cuna.toml,
because its bench alone runs for about an hour.

## 2 Results

Full scale is 36,000 e-, defined once in benches/common/frame.spice with the
clock and the phase lengths, and every bench takes its photocurrent from it.

The table lists every row of the specification and the project's own rows,
each at its worst corner or sample. doc/datasheet.md gives every row at each
corner. Rows not met stand in `signoff/pending` with their reason and best
figure.

<!-- generated: results -->
Generated by tools/datasheet.py from the values.csv and table.md of .ci/run in a fresh clone at commit 3b05d92 (exit 0 in 58 minutes).

| Row | Limit | Worst | Where | Unit | Margin | View | Status |
|---|---|---|---|---|---|---|---|
| csc_gain | ≥ 20 | 36.33 | ff | V/V | 81.7 % | extracted | met on the schematic |
| miller_gain | ≤ 3 | 1.102 | ss | V/V | 63.3 % | extracted | met on the schematic |
| noise | ≤ 100 | 77.41 | ff | e- | 22.6 % | extracted | met on the schematic |
| swing | ≥ 0.6 | 0.8486 | ff | V | 41.4 % | extracted | met on the schematic |
| ota_pm | ≥ 60 | 70.7 | ff | deg | 17.8 % | extracted | met on the schematic |
| power | ≤ 230 | 183 | tt | uW | 20.4 % | extracted | met on the schematic |
| model_agreement | ≤ 3 | 0.1862 | tt | % | 93.8 % | model | met on the schematic |
| replica_pm | ≥ 60 | 87.95 | ff | deg | 46.6 % | extracted | met on the schematic |
| bias_startup | ≤ 16 | 11.15 | ff | us | 30.3 % | extracted | met on the schematic |
| function_typical | ≤ 2 | 0.9974 | tt | % | 50.1 % | extracted | met on the schematic |
| function_corners | ≤ 2 | 0.9042 | ff | % | 54.8 % | extracted | met on the schematic |
| sequencer_bench | ≤ 0 | 0 | tt |  | 0 | RTL | met |
| sequencer_reset | ≤ 0 | 0 | tt |  | 0 | RTL | met |
| sequencer_route | ≤ 0 | 0 | tt |  | 0 | flow | met |
| sequencer_setup | ≥ 0 | 797.8 | tt |  | 798 | flow | met |
| sequencer_hold | ≥ 0 | 0.115 | tt |  | 0.115 | flow | met |
| noise_stretch (stretch) | ≤ 50 | 77.41 | ff | e- | -54.8 % | extracted | missed on the schematic (stretch) |
| offset_sigma (stretch) | ≤ 2 | 1.248 | tt | mV | 37.6 % | extracted | met on the schematic (stretch) |
| csc_gain_swing | ≥ 20 | 36.33 | ff | V/V | 81.7 % | extracted | met on the schematic |
| bright_reads_full_scale | ≥ 0.6 | 0.8269 | ss | V | 37.8 % | extracted | met on the schematic |
| short_tint_ratio | ≤ 2 | 0.9059 | ss | % | 54.7 % | extracted | met on the schematic |
| model_csc_gain | ≥ 20 | 37.13 | ff | V/V | 85.7 % | extracted, for the model | met on the schematic |
| model_node_capacitance | ≤ 950 | 765.7 | ff | fF | 19.4 % | extracted, for the model | met on the schematic |
| model_noise | ≤ 100 | 77.41 | ff | e- | 22.6 % | extracted, for the model | met on the schematic |
| full_scale_short | ≥ 36000 | 5.029e+04 | ss | e- | 39.7 % | extracted | met on the schematic |
| settle_residue | ≤ 10 | 6.946 | ss | e- | 30.5 % | extracted | met on the schematic |
| dip_recovery | ≤ 1 | 0 | tt |  | 100 % | extracted | met on the schematic |
| first_frame | ≤ 0.3 | 0.003 | ff | mV | 99 % | extracted | met on the schematic |
| follower_pm | ≥ 60 | 78.98 | ff | deg | 31.6 % | extracted, follower under test from schematic | met on the schematic |
| noise_saving | ≥ 3 | 11.27 | ff |  | 276 % | extracted, SF lane from schematic | met on the schematic |
| sf_noise (stretch) |  | 872.3 | ff | e- | · | extracted, SF lane from schematic | measured on the schematic (stretch) |
| channel_noise | ≤ 45 | 60.85 | ff | e- | -35.2 % | extracted | missed on the schematic |
| dynamic_range | ≥ 430 | 465.1 | ff |  | 8.16 % | extracted | met on the schematic |
| dynamic_range_stretch (stretch) | ≥ 540 | 465.1 | ff |  | -13.9 % | extracted | missed on the schematic (stretch) |
| read_droop | ≤ 0.1 | 0.07124 | ff | % | 28.8 % | extracted | met on the schematic |
| late_slot_ratio | ≤ 2 | 0.9195 | ff | % | 54 % | extracted | met on the schematic |
| column_order | ≤ 0 | 0 | tt |  | 0 | extracted, line followers from schematic | met on the schematic |
| column_crosstalk | ≤ 1 | 0.04106 | tt | % | 95.9 % | extracted, line followers from schematic | met on the schematic |
| column_bias_settling | ≤ 1 | 0.11 | tt | mV | 89 % | extracted, line followers from schematic | met on the schematic |
<!-- end of generated: results -->

## 3 Use

The project needs ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, Python 3
with pip, GNU make and `signoff`, the project's sign-off tool. `signoff` judges every row of the
specification at its corners and mismatch samples; only a run that ends in
SIGNOFF PASS is signed off. The kit is found through `PDK_ROOT`.

The whole channel, with its sequencer, runs its frames at the typical corner
and prints the column levels and the frame ratio error with:

    make channel

The tests of the measurement code and the sequencer run with:

    make test

Further targets:

| Target            | Action                                                       |
|-------------------|--------------------------------------------------------------|
| `make rtl`        | Builds the sequencer for co-simulation                        |
| `make layout`     | Builds build/gds/CELL.gds and build/lef/CELL.lef from each layout/CELL.tcl in Magic |
| `make layout-png` | Writes doc/layout_CELL.png from each built GDS                |
| `make corners`    | Runs every channel bench at its three corners                 |
| `make crossings`  | Runs the channel benches at the corner crossings              |
| `make column-dip` | Runs the 1x32 column through a supply dip at one corner       |
| `make column-corners` | Runs the 1x32 column bench at ss_n40C_1v70 and ff_85C_1v90 |
| `make seq-bench`  | Runs the self-checking sequencer testbench                    |
| `make seq-reset`  | Runs the sequencer reset test in Icarus                       |
| `make seq-flow`   | Takes the sequencer through the stock OpenROAD flow           |
| `make flow-period-sweep` | Finds the shortest clock period that the flow closes   |
| `make model-records` | Runs the model bench at each corner, then the long model records |
| `make signoff`    | Runs `signoff run` on every configuration in signoff/         |
| `make datasheet`  | Writes the generated tables and curves of doc/datasheet.md and this file from the last sign-off run |

## 4 Repository

| Folder    | Content                                                     |
|-----------|-------------------------------------------------------------|
| cells/    | One SPICE subcircuit a block                                |
| layout/   | One Magic Tcl script a drawn block                          |
| benches/  | ngspice benches, one for each row, with the sequencer fragment and the shared frame timing and full scale |
| rtl/      | Sequencer                                                   |
| tools/    | Measurement code for the ramp, the CDS noise weighting and the device shares, the crossing configuration and the layout pictures |
| tests/    | Tests of tools/ and of the sequencer, with their cases and planted faults |
| signoff/  | Sign-off configurations, the locked limits and open items    |
| mk/       | Make fragments for the sequencer, the layouts and the crossings |
| doc/      | Design review, operating point, crossings, design failures and layout pictures |

The design review of the plan and of the first channel is in
doc/design_review.rst, the operating point and noise shares in
doc/operating_point.md, the corner crossings in doc/crossings.md, and the
failures met in doc/failures.md. The
cited paper is "Common Source Cascode Amplifiers for Integrating IR-FPA
Applications" by J. T. Woolaway and E. T. Young.
