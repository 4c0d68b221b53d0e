# CUNA

CUNA is a low-noise integrating readout channel for an infrared focal plane,
designed at transistor level on the SKY130 PDK. The detector integrates its
photocurrent on the gate of a PMOS common-source cascode (CSC) amplifier,
whose gain near 40 divides the noise of everything after it. A switched-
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
        [cuna_hold] x2 <-- [cuna_bias] <-- iref (replica loop sets vrst)
```

| Block         | File                     | Content                                                        |
|---------------|--------------------------|----------------------------------------------------------------|
| cuna_reset    | cells/cuna_reset.spice   | Low-threshold PMOS reset switch on the integration node         |
| cuna_csc      | cells/cuna_csc.spice     | Degenerated PMOS input, PMOS cascode, NMOS and poly load, clamp |
| cuna_hold     | cells/cuna_hold.spice    | Per-channel sample-and-hold of a load or cascode bias           |
| cuna_bias     | cells/cuna_bias.spice    | Reference mirrors, replica loop for vrst, reference string      |
| cuna_ota      | cells/cuna_ota.spice     | Folded-cascode OTA with a MIM load                              |
| cuna_cds      | cells/cuna_cds.spice     | OTA, C1 of two and C2 of one 1 pF MIM unit, switches            |
| cuna_buf      | cells/cuna_buf.spice     | Native follower, select switch, gated sink                      |
| cuna_channel  | cells/cuna_channel.spice | All of the above with kit inverters driving each switch         |
| cuna_seq      | rtl/cuna_seq.sv          | Frame sequencer                                                 |

## 2 Results

The table lists every row of the specification and the project's own rows.
Every figure comes from the schematic (no block is drawn yet), from the run
`signoff run signoff/cuna.toml` of the commit that carries this file, and is
the worst over the corners or samples that the row names.

| Row                          | Limit          | Worst figure              | Where                      | Status  |
|------------------------------|----------------|---------------------------|----------------------------|---------|
| csc_gain                     | at least 20    | 26.9 V/V                  | ss_n40C_1v70               | met     |
| miller_gain                  | at most 3      | 1.03 V/V                  | ff_85C_1v90                | met     |
| noise                        | at most 100    | 321 e- (213 e- at tt)     | ss_n40C_1v70               | missed  |
| swing                        | at least 0.6   | 0.29 V (0.59 V at tt)     | ss_n40C_1v70               | missed  |
| ota_pm                       | at least 60    | 82.8 deg                  | ss_n40C_1v70               | met     |
| power                        | at most 230    | 178 uW                    | tt_27C_1v80                | met     |
| model_agreement              | at most 3      | none, model not built     |                            | pending |
| function_typical             | at most 2      | 1.84%                     | tt_27C_1v80, 8 samples     | met     |
| function_corners             | at most 2      | 2.27% (0.26% at tt)       | ff_85C_1v90                | missed  |
| sequencer rows               | see the lock   | none, not built           |                            | pending |
| noise_stretch (stretch)      | at most 50     | 321 e- (213 e- at tt)     | ss_n40C_1v70               | missed  |
| offset_sigma (stretch)       | at most 2      | 26.4 mV                   | tt_27C_1v80, 20 samples    | missed  |
| bright_reads_full_scale      | at least 0.6   | 0.38 V (0.61 V at tt)     | ss_n40C_1v70               | missed  |
| short_tint_ratio             | at most 2      | 23.3%                     | ff_85C_1v90                | missed  |

Rows not met stand in `signoff/pending` with their reason and best figure.

## 3 Use

The project needs ngspice 45, Icarus Verilog, Python 3 with pip, GNU make and
`signoff`, the project's sign-off tool. `signoff` judges every row of the
specification at its corners and mismatch samples; only a run that ends in
SIGNOFF PASS is signed off. The kit is found through `PDK_ROOT`.

The whole channel, with its sequencer, runs its frames at the typical corner
and prints the column levels and the frame ratio error with:

    make channel

The tests of the measurement code and the sequencer run with:

    make test

Further targets:

| Target         | Action                                                     |
|----------------|------------------------------------------------------------|
| `make rtl`     | Builds the sequencer for co-simulation                      |
| `make corners` | Runs every bench at its three corners                       |
| `make signoff` | Runs `signoff run signoff/cuna.toml`                        |

## 4 Repository

| Folder    | Content                                                     |
|-----------|-------------------------------------------------------------|
| cells/    | One SPICE subcircuit a block                                |
| benches/  | ngspice benches, one for each row, and the sequencer fragment |
| rtl/      | Sequencer                                                   |
| tools/    | Measurement code for the ramp and the CDS noise weighting    |
| tests/    | Tests of tools/ and of the sequencer, with their cases       |
| signoff/  | Sign-off configuration, the locked limits and open items     |
| doc/      | Design review, operating point and design failures           |

The design review of the plan is in doc/design_review.rst, the operating point
in doc/operating_point.md, and the failures met in doc/failures.md. The
cited paper is "Common Source Cascode Amplifiers for Integrating IR-FPA
Applications" by J. T. Woolaway and E. T. Young.
