# CUNA

CUNA is a low-noise integrating readout channel for an infrared focal plane,
designed at transistor level on the SKY130 PDK. The detector integrates its
photocurrent on the gate of a PMOS common-source cascode (CSC) amplifier,
whose gain of 43 to 61 divides the noise of everything after it. A switched-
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
        [cuna_hold] x3 <-- csc (load gate), vcasp and vcm from [cuna_bias] <-- iref
```

| Block         | File                     | Content                                                        |
|---------------|--------------------------|----------------------------------------------------------------|
| cuna_reset    | cells/cuna_reset.spice   | Low-threshold PMOS reset switch with a charge-injection dummy   |
| cuna_csc      | cells/cuna_csc.spice     | Degenerated PMOS input, PMOS cascode, degenerated NMOS load, poly load, clamp |
| cuna_hold     | cells/cuna_hold.spice    | Per-channel sample-and-hold of the load gate, the cascode bias and vcm |
| cuna_bias     | cells/cuna_bias.spice    | Reference mirrors, replica loop for vrst, reference string      |
| cuna_ota      | cells/cuna_ota.spice     | Folded-cascode OTA with a MIM load                              |
| cuna_cds      | cells/cuna_cds.spice     | OTA, C1 of two and C2 of one 1 pF MIM unit with dummies, switches |
| cuna_buf      | cells/cuna_buf.spice     | Native follower, select switch, gated sink                      |
| cuna_lane     | cells/cuna_lane.spice    | One channel's signal path with kit inverters driving each switch |
| cuna_channel  | cells/cuna_channel.spice | cuna_bias and one cuna_lane                                     |
| cuna_column32 | cells/cuna_column32.spice | cuna_bias, 32 cuna_lane and the address decoder                |
| cuna_seq      | rtl/cuna_seq.sv          | Frame sequencer                                                 |
| cuna_channel  | model/cuna_channel.sv    | Real-number model of one channel                                |

The load's gate is sampled from the CSC output while rst is high, so the load
is diode-connected during reset and the CSC output after reset does not carry
the replica's mismatch times the gain. The cascode bias and vcm are sampled
in the same phase and held through the CDS interval.

cuna_reset, cuna_csc and cuna_cds are drawn in Magic by layout/CELL.tcl, each
with its own configuration signoff/CELL.toml (DRC, LVS and one row on the
block alone), and every channel bench simulates their extracted netlists.

## 2 Results

Full scale is 36,000 e-, defined once in benches/common/frame.spice with the
clock and the phase lengths, and every bench takes its photocurrent from it.

The table lists every row of the specification and the project's own rows,
each at its worst corner or sample. doc/datasheet.md gives every row at each
corner. Rows not met stand in `signoff/pending` with their reason and best
figure.

<!-- generated: results -->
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
| `make layout`     | Builds build/gds/CELL.gds from each layout/CELL.tcl in Magic  |
| `make layout-png` | Writes doc/layout_CELL.png from each built GDS                |
| `make corners`    | Runs every channel bench at its three corners                 |
| `make crossings`  | Runs the channel benches at the corner crossings              |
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
