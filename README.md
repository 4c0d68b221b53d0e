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
| cuna_channel  | cells/cuna_channel.spice | All of the above with kit inverters driving each switch         |
| cuna_seq      | rtl/cuna_seq.sv          | Frame sequencer                                                 |

The load's gate is sampled from the CSC output while rst is high, so the load
is diode-connected during reset and the CSC output after reset does not carry
the replica's mismatch times the gain. The cascode bias and vcm are sampled
in the same phase and held through the CDS interval.

cuna_reset, cuna_csc and cuna_cds are drawn in Magic by layout/CELL.tcl, each
with its own configuration signoff/CELL.toml (DRC, LVS and one row on the
block alone), and every channel bench simulates their extracted netlists.

## 2 Results

Full scale is 36,000 e-, the charge that gives the rated 0.6 V at the column
at the lowest conversion gain of the three corners (ff_85C_1v90). It is
defined once in benches/common/frame.spice with the clock and the phase
lengths, and every bench takes its photocurrent from it.

The table lists every row of the specification and the project's own rows.
The figures come from `signoff run signoff/cuna.toml` at commit 76cae1b, run
by .ci/run in a fresh clone. cuna_reset, cuna_csc and cuna_cds are simulated
from their extracted layouts (view "extracted") and the bias generator, holds
and buffer from their schematics, so rows that judge the whole channel mix
both views ("channel").
Each figure is the worst over the corners or samples that the row names.

| Row                          | Limit          | Worst figure              | Where                      | View      | Status  |
|------------------------------|----------------|---------------------------|----------------------------|-----------|---------|
| csc_gain                     | at least 20    | 43.2 V/V (52.0 at tt)     | ff_85C_1v90                | extracted | met     |
| miller_gain                  | at most 3      | 2.88 V/V                  | ss_n40C_1v70, top of swing | extracted | met     |
| noise                        | at most 100    | 84.3 e- (54.0 e- at tt)   | ff_85C_1v90                | extracted | met     |
| swing                        | at least 0.6   | 0.61 V (0.78 V at tt)     | ss_n40C_1v70               | channel   | met     |
| ota_pm                       | at least 60    | 79.1 deg                  | ss_n40C_1v70               | channel   | met     |
| power                        | at most 230    | 172 uW                    | tt_27C_1v80                | channel   | met     |
| model_agreement              | at most 3      | none, model not built     |                            |           | pending |
| replica_pm                   | at least 60    | 80.4 deg                  | ss_n40C_1v70               | channel   | met     |
| bias_startup                 | at most 16     | 10.2 us                   | ff_85C_1v90                | channel   | met     |
| function_typical             | at most 2      | 0.81%                     | tt_27C_1v80, 8 samples     | channel   | met     |
| function_corners             | at most 2      | 0.70%                     | tt_27C_1v80                | channel   | met     |
| sequencer rows               | see the lock   | none, not built           |                            |           | pending |
| noise_stretch (stretch)      | at most 50     | 84.3 e- (40.5 e- at ss)   | ff_85C_1v90                | extracted | missed  |
| offset_sigma (stretch)       | at most 2      | 8.8 mV                    | tt_27C_1v80, 20 samples    | channel   | missed  |
| csc_gain_swing               | at least 20    | 43.2 V/V                  | ff_85C_1v90                | extracted | met     |
| bright_reads_full_scale      | at least 0.6   | 0.69 V                    | ss_n40C_1v70               | channel   | met     |
| short_tint_ratio             | at most 2      | 22.1% (2.5% at tt)        | ss_n40C_1v70               | channel   | missed  |

Rows not met stand in `signoff/pending` with their reason and best figure.
The corner crossings are recorded in doc/crossings.md.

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
| `make signoff`    | Runs `signoff run` on every configuration in signoff/         |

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
