# CUNA integrating readout channel

## 1 Design

CUNA is one readout channel for a hybrid infrared focal plane, built at
transistor level on the SKY130 PDK. The detector integrates its photocurrent
on the gate of a PMOS common-source cascode (CSC) amplifier. The CSC's gain
of about 40 at every corner divides the noise of every stage after it when
that noise is referred to the input, and its cascode holds the gain at the input drain
below 3, so the input device's gate-drain capacitance is not multiplied onto
the node. A switched-capacitor CDS stage with a gain of 2 around a
folded-cascode OTA removes the reset level, and a native source follower
drives a 2 pF column. A SystemVerilog sequencer runs the frame, and a 1x32
column shares one bias generator and reads its channels through an output
multiplexer.

The load of the CSC is a degenerated low-threshold NMOS whose gate is
sampled from the CSC output while the node is reset. The load is then
diode-connected, so the CSC output after reset does not carry the replica's
mismatch times the gain. The cascode bias is sampled in the same phase and
the CDS reference through Reset and Settle, and both are held through the
CDS interval. A unity follower in the
bias generator refills the cascode bias holds within each Reset, and the
vcm holds sample the reference string directly through Reset and Settle,
so a hold that a supply dip has disturbed is restored in the next frame. The reset level comes
from a replica of the CSC in a feedback loop in the bias generator.

The CSC current comes from a constant-gm reference, a beta multiplier of the
input device's own type, length and current density with a poly resistor.
gm1 then follows 1/R of the poly, so the CSC gain, set by gm1, the source
degeneration and the poly load, is a ratio of poly resistors and spans only
36.0 to 40.0 over the corners. The cascode bias holds the input device's
drain about 0.25 V below vdd at every corner. This keeps the conversion gain
at the slow corner low enough for full scale, with the charge of the Settle
cycles, to convert within 1% INL at the shortest integration time.

Read noise is set by the CSC's input device and loads, which the output's
time constant integrates at both samples. A MIM load on the CSC output,
with C1 of the CDS stage, makes that time constant about 0.8 us at
ss_n40C_1v70 (settle bench at commit 329bc88, reset switch, CSC and CDS
extracted), the longest that Settle covers, and the source degeneration
is about 0.4/gm1. The CDS OTA's pair works in weak inversion at 56/1 with
large sinks and folded sources, so its flicker is a small share, and the
column buffer's follower is 180/0.5, so its threshold mismatch adds little
to the dark level.

Every analog block of the channel (reset switch, CSC stage, CDS stage,
bias generator, holds and column buffer) is drawn in Magic from the kit's
device generators, and every channel bench simulates their extracted
netlists. Three parts stay on their schematics with junction areas and
estimated wire loads: the source-follower reference lane of the noise
bench, the column's two line followers (cuna_ota), and the follower copy
that the follower bench opens for its loop gain.

## 2 Block diagram

The signal path runs left to right, with the sequencer's controls above it.

```
  rst            shr              shs                    sel, addr
   |              |                |                      |
 det --+--[cuna_reset]--vrst       |                      |
       |                |          v                      v
       +--[cuna_csc]--csc--[S_in]--C1--+--[cuna_ota]--cds--[cuna_buf]-- col (2 pF)
       |     ^   ^   ^                 |        |
    0.5 pF  vbn vcasp vclp             +--C2----+
             |   |
        [cuna_hold] x3 <-- csc (load gate), vcasp through [cuna_follow] and vcm from [cuna_bias] <-- iref
```

The blocks are listed in the table below, one file each.

| Block          | File                        | Content                                                   |
|----------------|-----------------------------|-----------------------------------------------------------|
| cuna_reset     | cells/cuna_reset.spice      | Low-threshold PMOS reset switch with a charge-injection dummy |
| cuna_csc       | cells/cuna_csc.spice        | Degenerated PMOS input, PMOS cascode, degenerated NMOS load, poly load, MIM output load, clamp |
| cuna_hold      | cells/cuna_hold.spice       | Sample-and-hold of the load gate, the cascode bias and vcm |
| cuna_bias      | cells/cuna_bias.spice       | Reference mirrors, replica loop for vrst, reference string |
| cuna_follow    | cells/cuna_follow.spice     | Unity follower that refills the cascode bias holds        |
| cuna_ota       | cells/cuna_ota.spice        | Folded-cascode OTA with a weak-inversion pair and a MIM load |
| cuna_cds       | cells/cuna_cds.spice        | OTA, C1 of two and C2 of one 1 pF MIM unit, switches       |
| cuna_buf       | cells/cuna_buf.spice        | Wide native follower, select switch, gated column sink     |
| cuna_lane      | cells/cuna_lane.spice       | Signal path of one channel with its switch drivers         |
| cuna_channel   | cells/cuna_channel.spice    | cuna_bias and one cuna_lane                                |
| cuna_column32  | cells/cuna_column32.spice   | cuna_bias, 32 cuna_lane and the address decoder            |
| cuna_sf        | cells/cuna_sf.spice         | Source-follower reference cell, noise comparison only (section 10) |
| cuna_sf_lane   | cells/cuna_sf_lane.spice    | cuna_lane with cuna_sf in place of cuna_csc                |
| cuna_sf_channel | cells/cuna_sf_channel.spice | cuna_bias and one cuna_sf_lane                            |
| cuna_seq       | rtl/cuna_seq.sv             | Frame sequencer                                            |
| cuna_channel   | model/cuna_channel.sv       | Real-number model of one channel                           |

## 3 Pins

The channel's pins are given in the table below. The column replaces det by
det0 to det31, col by out, and adds addr0 to addr4.

| Pin   | Direction | Function                                                     |
|-------|-----------|--------------------------------------------------------------|
| det   | input     | Integration node, detector cathode                            |
| iref  | input     | Reference current, 2 uA into the pin from vdd                  |
| fast  | input     | Bypasses the bias filters at start-up                          |
| rst   | input     | Resets the integration node and samples the held biases       |
| shr   | input     | Clamps the CDS stage to the reset level and samples vcm       |
| shs   | input     | Connects the CDS stage to the CSC output                       |
| sel   | input     | Connects the buffer to the column line                         |
| col   | output    | Column line, 2 pF load                                         |
| vdd   | supply    | 1.7 to 1.9 V                                                   |
| vss   | supply    | Ground                                                         |

The sequencer's pins are given in the next table.

| Pin        | Direction | Function                                                |
|------------|-----------|---------------------------------------------------------|
| clk        | input     | 1 MHz frame clock                                       |
| rst_n      | input     | Asynchronous reset, active low                          |
| tint[7:0]  | input     | Integration time in clock cycles, raised to 4 if lower, synchronous to clk |
| rst, shr, shs, sel, fast | output | Channel controls                          |
| addr[4:0]  | output     | Column address during Read                             |

tint is synchronous to clk. The sequencer samples it on the rising edge at
which it leaves Read, or Startup after rst_n is released, and enters Reset,
and the frame that begins on that edge integrates for the sampled number of
cycles. tint must meet the setup and hold times of that edge. The flow times
it with an input delay of 0.2 of the clock period (maximum) and zero
(minimum) from the rising edge of clk, which covers any source clocked by
clk. A value that such a source writes on the edge that starts Reset is seen
one edge later, so the frame starting on that edge keeps the previous value
and the frame after it uses the new one.

A tint value from another clock domain must be brought into the clk domain
as a whole word. If each bit were synchronised on its own, a frame could
start at a value that was never written. The value should be held steady in
the source domain while a single request bit passes a two-flip-flop
synchroniser, then loaded into a register clocked by clk on one edge, with
an acknowledge returned the same way before the value changes again. The
safest time for that load is while sel is low, at least a Read ahead of the
sampling edge.

## 4 Operating conditions

The channel is specified over the conditions below. The kit's models do not
reach cryogenic temperatures, so no cryogenic figure is given.

| Parameter              | Minimum | Typical | Maximum | Unit |
|------------------------|---------|---------|---------|------|
| Supply                 | 1.7     | 1.8     | 1.9     | V    |
| Temperature            | -40     | 27      | 85      | C    |
| Reference current      |         | 2       |         | uA   |
| Clock                  |         | 1       |         | MHz  |
| Detector capacitance   |         | 0.5     |         | pF   |
| Column load            |         | 2       |         | pF   |
| Full-scale charge      |         | 36,000  |         | e-   |

The bench detector is 0.5 pF with a 100 um2 leakage diode in parallel, whose
junction capacitance adds to the integration node, so the conversion gain,
full-scale step and noise in electrons given here are for that larger node,
and a detector of 0.5 pF in all gives a larger step.

The three corners of sign-off are tt_27C_1v80, ss_n40C_1v70 with passives
high, and ff_85C_1v90 with passives low.

## 5 Frame timing

A frame is a fixed sequence of phases counted in clock cycles. The numbers
are kept in benches/common/frame.spice, from which every bench and the
sequencer testbench take them.

| Phase     | Outputs high    | Length           | Action                                         |
|-----------|-----------------|------------------|------------------------------------------------|
| Start-up  | fast, rst, shr, shs | 16 cycles, once after rst_n | Biases settle with their filters bypassed |
| Reset     | rst, shr, shs   | 4 cycles         | Node reset, held biases and vcm sampled       |
| Settle    | shr, shs        | 3 cycles         | CSC output settles, CDS clamped, vcm sampled  |
| Integrate | shs             | tint cycles      | CDS output follows the CSC output             |
| Hold      |                 | 1 cycle          | CDS output held                               |
| Read      | rst, sel        | 3 cycles, 32 in the column | Column driven, addr steps once a cycle, node reset |

rst is asserted through Read as well as Reset, so the CSC output rests at
its reset level while the CDS input switch is open. Left to integrate the
detector current through Read, the CSC output would climb toward vdd in a
late slot of the column, where the low-threshold PMOS half of that switch
leaks onto the held C1 plate. Hold keeps rst low, so rst never changes on
the edge at which shs falls.

A new tint takes effect at the next frame. The photocurrent also integrates
during Settle, so the CSC range holds the signal of tint + 3 cycles, which
at tint = 4 is 7/4 of full scale. The node's reset sample that Settle does
not settle passes into the CDS difference, and the settle_residue row keeps
it at 10 e- or less.

The sequencer is checked by a self-checking testbench around the channel
model (tb/cuna_seq_tb.sv: tint of 4, 5, 20 and 255, tint below 4, a tint
change and rst_n in mid-frame, the 32-step Read) and by a reset test in
Icarus that counts unknown outputs. It goes through the stock OpenROAD flow
on sky130hd with no routing or antenna violation, and its shortest closing
period there is 5 ns (doc/sequencer_flow.md).

The channel needs no new Start-up after a supply dip. The per-channel holds
are refilled in every Reset, the cascode bias through a follower in the bias
generator and vcm straight from the reference string through Reset and
Settle, and the replica loop's slew aid acts whenever vrst is far below its
working level. The dip bench (benches/dip.sp) runs two channels from one
sequencer, one whose vdd falls to 1.0 V for 20 us with 1 us edges, 12 us
into the Integrate of frame 4 at tint = 20, and one on a steady supply, and
compares their column levels frame by frame. Frames alternate dark and a
quarter of full scale. The sequencer's bridges and clock buffer and the
bench's 2 uA reference source stay at full level through the dip, so the
logic does not brown out and the reference current does not fall. The frame
in which vdd returns is lost and reads far off, and the frames after it are
given below, from .ci/run in a fresh clone at commit d5c7805 (reset switch,
CSC and CDS extracted, the other blocks from their schematics). The same
bench gives the first dark frame after Start-up against the fourth.

| Corner       | Frames over 1 mV off | First frame after vdd is back (mV) | Later frames, worst (mV) | First dark frame against the fourth (mV) |
|--------------|----------------------|------------------------------------|--------------------------|------------------------------------------|
| tt_27C_1v80  | 0                    | 0.012                              | 0.000                    | 0.001                                    |
| ss_n40C_1v70 | 0                    | 0.317                              | 0.000                    | 0.018                                    |
| ff_85C_1v90  | 0                    | 0.021                              | 0.000                    | 0.004                                    |

![Frame at the typical corner: dark, I and 2I frames, then frames at 20 and 100 times full scale](plot_frame.png)

## 6 Electrical characteristics

Every row of the specification and the project's own rows are listed below
at each corner. A row with mismatch samples gives its worst sample. The view
says which netlists were simulated: "extracted" where every channel block
comes from its extracted layout, with the part of a bench that stays on its
schematic named after it, "model" for the channel model, "extracted, for
the model" for the block figures that the model takes, and "RTL" or "flow"
for the sequencer. The status is the sign-off run's own wording, which
names a run "on the schematic" whenever any listed cell (here the reference
lane, the line followers and the follower copy) comes from its schematic.

<!-- generated: electrical -->
Generated by tools/datasheet.py from the values.csv and table.md of .ci/run in a fresh clone at commit 3b05d92 (exit 0 in 58 minutes).

| Row | Limit | tt | ss | ff | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| csc_gain | ≥ 20 | 38.33 | 39.96 | 36.33 | V/V | extracted | met on the schematic |
| miller_gain | ≤ 3 | 1.065 | 1.102 | 0.9909 | V/V | extracted | met on the schematic |
| noise | ≤ 100 | 51.55 | 41.03 | 77.41 | e- | extracted | met on the schematic |
| swing | ≥ 0.6 | 0.9056 | 0.9017 | 0.8486 | V | extracted | met on the schematic |
| ota_pm | ≥ 60 | 71.64 | 79.75 | 70.7 | deg | extracted | met on the schematic |
| power | ≤ 230 | 183 | · | · | uW | extracted | met on the schematic |
| model_agreement | ≤ 3 | 0.1862 | · | · | % | model | met on the schematic |
| replica_pm | ≥ 60 | 93.44 | 99.96 | 87.95 | deg | extracted | met on the schematic |
| bias_startup | ≤ 16 | 11.01 | 10.93 | 11.15 | us | extracted | met on the schematic |
| function_typical | ≤ 2 | 0.9974 (8 samples) | · | · | % | extracted | met on the schematic |
| function_corners | ≤ 2 | 0.718 | 0.5381 | 0.9042 | % | extracted | met on the schematic |
| sequencer_bench | ≤ 0 | 0 | · | · |  | RTL | met |
| sequencer_reset | ≤ 0 | 0 | · | · |  | RTL | met |
| sequencer_route | ≤ 0 | 0 | · | · |  | flow | met |
| sequencer_setup | ≥ 0 | 797.8 | · | · |  | flow | met |
| sequencer_hold | ≥ 0 | 0.115 | · | · |  | flow | met |
| noise_stretch (stretch) | ≤ 50 | 51.55 | 41.03 | 77.41 | e- | extracted | missed on the schematic (stretch) |
| offset_sigma (stretch) | ≤ 2 | 1.248 (sigma of 20 samples) | · | · | mV | extracted | met on the schematic (stretch) |
| csc_gain_swing | ≥ 20 | 38.33 | 39.96 | 36.33 | V/V | extracted | met on the schematic |
| bright_reads_full_scale | ≥ 0.6 | 0.9039 | 0.8269 | 0.8986 | V | extracted | met on the schematic |
| short_tint_ratio | ≤ 2 | 0.268 | 0.9059 | 0.4522 | % | extracted | met on the schematic |
| model_csc_gain | ≥ 20 | 38.66 | 39.28 | 37.13 | V/V | extracted, for the model | met on the schematic |
| model_node_capacitance | ≤ 950 | 750.5 | 733.8 | 765.7 | fF | extracted, for the model | met on the schematic |
| model_noise | ≤ 100 | 51.55 | 41.03 | 77.41 | e- | extracted, for the model | met on the schematic |
| full_scale_short | ≥ 36000 | 5.694e+04 (rated_tint=4) | 5.029e+04 (rated_tint=4) | 6.308e+04 (rated_tint=4) | e- | extracted | met on the schematic |
| settle_residue | ≤ 10 | 3.577 | 6.946 | 1.949 | e- | extracted | met on the schematic |
| dip_recovery | ≤ 1 | 0 | 0 | 0 |  | extracted | met on the schematic |
| first_frame | ≤ 0.3 | 0.001 | 0 | 0.003 | mV | extracted | met on the schematic |
| follower_pm | ≥ 60 | 81 | 83.2 | 78.98 | deg | extracted, follower under test from schematic | met on the schematic |
| noise_saving | ≥ 3 | 15.22 | 15.74 | 11.27 |  | extracted, SF lane from schematic | met on the schematic |
| sf_noise (stretch) |  | 784.5 | 645.6 | 872.3 | e- | extracted, SF lane from schematic | measured on the schematic (stretch) |
| channel_noise | ≤ 45 | 50.07 | 39.66 | 60.85 | e- | extracted | missed on the schematic |
| dynamic_range | ≥ 430 | 698.4 | 877.5 | 465.1 |  | extracted | met on the schematic |
| dynamic_range_stretch (stretch) | ≥ 540 | 698.4 | 877.5 | 465.1 |  | extracted | missed on the schematic (stretch) |
| read_droop | ≤ 0.1 | 0.05774 (tint=4) | 0.05052 (tint=4) | 0.07124 (tint=4) | % | extracted | met on the schematic |
| late_slot_ratio | ≤ 2 | 0.7155 | 0.9132 | 0.9195 | % | extracted | met on the schematic |
| column_order | ≤ 0 | 0 | · | · |  | extracted, line followers from schematic | met on the schematic |
| column_crosstalk | ≤ 1 | 0.04106 | · | · | % | extracted, line followers from schematic | met on the schematic |
| column_bias_settling | ≤ 1 | 0.11 | · | · | mV | extracted, line followers from schematic | met on the schematic |
<!-- end of generated: electrical -->

The worst figure of each row is given below with its margin inside the
limit, in percent of the limit, or in the row's unit where the limit is 0.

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

read_droop runs at tint = 4 and at tint = 20. In the same run it is 0.058,
0.051 and 0.071% at tint = 4 and 0.036, 0.032 and 0.048% at tint = 20 at
tt_27C_1v80, ss_n40C_1v70 and ff_85C_1v90 (values.csv of .ci/run at commit
3b05d92, every block extracted), so its worst, above, is at tint = 4.

The drawn blocks each have a configuration of their own, with DRC, LVS,
the check of the LEF abstract against the layout and one row on the block
alone.

<!-- generated: drawn -->
Generated by tools/datasheet.py from the values.csv and table.md of .ci/run in a fresh clone at commit 3b05d92 (exit 0 in 58 minutes).

| Row | Limit | tt | ss | ff | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| reset_lag | ≤ 1 | 0 | 0.001333 | 0 | % | extracted | met |
| csc_block_gain | ≥ 20 | 52.34 | 61.02 | 44.33 | V/V | extracted | met |
| cds_gain | ≥ 1.98 and ≤ 2.02 | 1.995 | 1.995 | 1.995 | V/V | extracted | met |
| replica_error | ≤ 5 | 0.828 | 2.141 | 0.2738 | mV | extracted | met |
| hold_droop | ≤ 100 | 36.7 | 33.4 | 39.5 | uV | extracted | met |
| buf_gain | ≥ 0.8 | 0.8662 | 0.8795 | 0.8439 | V/V | extracted | met |
<!-- end of generated: drawn -->

The noise row is split below into the channel alone and the bench
detector's leakage shot noise, from the device shares of the same run, with
the node's reset kT/C that Settle leaves in the CDS difference beside them.

<!-- generated: noise -->
Generated by tools/datasheet.py from the noise, settle and ramp bench folders of .ci/run in a fresh clone at commit 3b05d92 (exit 0 in 58 minutes).

| Corner | Noise row (e-) | Channel alone (e-) | Detector leakage (e-) | Reset kT/C left by Settle (e-) |
|---|---|---|---|---|
| tt_27C_1v80 | 51.5 | 50.1 | 12.3 | 3.6 |
| ss_n40C_1v70 | 41.0 | 39.7 | 10.5 | 6.9 |
| ff_85C_1v90 | 77.4 | 60.8 | 47.8 | 1.9 |
<!-- end of generated: noise -->

Full scale is 36,000 e- of photo and dark charge. The table below gives,
at each corner, the charge that converts within 1% INL at the full-scale
photocurrent of tint = 4 (the shortest) and of tint = 20, with the bench
detector's dark charge counted in it, and the full-scale step at the
column. The dark charge a cycle is the bench detector's mean over a dark
frame, and the longest tint is the one at which the dark charge still
leaves full scale for the signal within the range at tint = 20, up to the
sequencer's 255 cycles. The dynamic range is full scale over the noise row.

<!-- generated: range -->
Generated by tools/datasheet.py from the noise, settle and ramp bench folders of .ci/run in a fresh clone at commit 3b05d92 (exit 0 in 58 minutes).

| Corner | Range at tint = 4 (e-) | Range at tint = 20 (e-) | Full-scale step at the column (V) | Dark charge (e- per cycle) | Longest tint | Dynamic range |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 56,941 | 62,708 | 0.520 | 5.0 | 255 | 698 |
| ss_n40C_1v70 | 50,287 | 58,428 | 0.556 | 5.2 | 255 | 877 |
| ff_85C_1v90 | 63,076 | 63,545 | 0.481 | 118.3 | 232 | 465 |
<!-- end of generated: range -->

A pixel beyond full scale reads beyond full scale and never toward dark.
While shr is high, the CSC clamp holds the output of a bright pixel below
vclp, so its CDS reference is taken near the dark level. Far above full
scale the reference is taken on the clamp, up to 0.1 V above the dark
reference, so a pixel at 100 times full scale reads up to 0.14 V less
signal than one at 20 times, still above the rated swing of 0.6 V. The
table below gives the column signal (the dark level less the read) of the
frame bench's bright frames at tint = 20, from .ci/run in a fresh clone at commit
20989e4.

| Corner       | Dark level (V) | Signal at 20 times full scale (V) | Signal at 100 times full scale (V) |
|--------------|----------------|-----------------------------------|------------------------------------|
| tt_27C_1v80  | 1.360          | 1.004                             | 0.884                              |
| ss_n40C_1v70 | 1.164          | 0.952                             | 0.815                              |
| ff_85C_1v90  | 1.525          | 1.000                             | 0.882                              |

In the column, whose Read lasts 32 cycles, the held CDS output of a pixel
far above full scale loses some signal in later slots at the hot corner,
because its C1 plate sits near vdd while the CSC output is reset. At
ff_85C_1v90 and tint = 4 a pixel at 100 times full scale reads 0.78 V in
the first slot and 0.71 V in the last, and one at 20 times reads 0.87 and
0.84 V (a scratch copy of benches/late_read.sp with bright frames, on the
tree of commit 6733c92, every block extracted).

The six drawn blocks are shown below (reset switch, CSC stage, CDS stage,
bias generator, hold and column buffer), as written by `make layout-png`
from the built GDS. Their areas, from their own sign-off runs in .ci/run at commit 3b05d92,
are given in the table below.

| Block      | Area (um2) |
|------------|------------|
| cuna_reset | 17.3       |
| cuna_csc   | 2,611      |
| cuna_cds   | 23,029     |
| cuna_bias  | 84,053     |
| cuna_hold  | 2,004      |
| cuna_buf   | 1,193      |

![cuna_reset layout](layout_cuna_reset.png)
![cuna_csc layout](layout_cuna_csc.png)
![cuna_cds layout](layout_cuna_cds.png)
![cuna_bias layout](layout_cuna_bias.png)
![cuna_hold layout](layout_cuna_hold.png)
![cuna_buf layout](layout_cuna_buf.png)

The noise at ff_85C_1v90 is the worst, and its weighted spectrum and the
largest device shares are shown below. The bench detector's leakage diode
(xdleak) contributes its own shot noise there.

![Weighted noise spectrum and device shares at ff_85C_1v90](plot_noise.png)

The integration ramp at the column and its INL over the rated swing are
shown at the three corners.

![Integration ramp and INL](plot_ramp.png)

The loop gain and phase of the CDS OTA in its switch phases and of the
replica loop are shown at the typical corner.

![OTA and replica loops](plot_loops.png)

## 7 Model

The real-number model (model/cuna_channel.sv) follows the channel's
equations. The node integrates photocurrent and detector leakage on its
capacitance from the end of Reset. The CSC transfer is a cubic in the node's
drop below the reset level, fitted to the extracted CSC over the rated
swing. The CDS stage subtracts the CSC output at the end of Settle from the
one at the end of Integrate, times its gain, and the buffer transfer is a
cubic in the CDS output's departure from its dark level. Read noise is
drawn once a frame from a seeded Gaussian, sized by the noise bench's .noise
estimate, which already holds the CDS kT/C over the gain.

The model bench (tools/model_bench.py) runs the ramp, noise and frame
benches on the sign-off netlist at each corner, fits the model, and runs it
in Icarus against the frame bench at 0, I and 2I. Its figures are in
section 6 (model_agreement, model_csc_gain, model_node_capacitance and
model_noise).

The fits cover the rated swing, where the column's ramp keeps its INL
within 1%. Past its end the model continues the CSC along its end slope and
holds the column at the lowest fitted level, so a record that runs past the
rated swing shows that limit rather than the circuit's own gradual
compression. With the constant-gm bias, full scale stays inside the rated
swing at every corner.

Records too long for sign-off run on the model with the parameters of each
corner, by `make model-records`. Their results are listed below, failures
too.

<!-- generated: records -->
Generated by tools/datasheet.py from the records of make model-records at commit ebaa525.

| Record | Corner | Result |
|---|---|---|
| Linearity, 64 steps to full scale | tt_27C_1v80 | 64 steps to full scale, INL 0.273% of a 0.5141 V full-scale step, met (at most 1.0%) |
| Linearity, 64 steps to full scale | ss_n40C_1v70 | 64 steps to full scale, INL 0.520% of a 0.5585 V full-scale step, met (at most 1.0%) |
| Linearity, 64 steps to full scale | ff_85C_1v90 | 64 steps to full scale, INL 0.215% of a 0.4669 V full-scale step, met (at most 1.0%) |
| Noise, 2000 dark frames | tt_27C_1v80 | 2000 dark frames, 50.31 e- rms against 51.53 e- from .noise, 2.4% apart, met (within 5%) |
| Noise, 2000 dark frames | ss_n40C_1v70 | 2000 dark frames, 39.84 e- rms against 40.92 e- from .noise, 2.6% apart, met (within 5%) |
| Noise, 2000 dark frames | ff_85C_1v90 | 2000 dark frames, 75.74 e- rms against 77.52 e- from .noise, 2.3% apart, met (within 5%) |
| Column pattern | tt_27C_1v80 | 32 channels, 0 read out of order, dark channel 0.000% of a 0.5137 V full scale off its dark level, met (0 and at most 1%) |
| Column pattern | ss_n40C_1v70 | 32 channels, 0 read out of order, dark channel 0.000% of a 0.5610 V full scale off its dark level, met (0 and at most 1%) |
| Column pattern | ff_85C_1v90 | 32 channels, 0 read out of order, dark channel 0.000% of a 0.4647 V full scale off its dark level, met (0 and at most 1%) |
<!-- end of generated: records -->

## 8 Column

The 1x32 column (cells/cuna_column32.spice) holds one cuna_bias, 32
cuna_lane instances, two unity-gain followers (cuna_ota) that drive the
shared vcasp and vcm lines into the lanes' holds, and a decoder of kit gates
that gives lane k its select only while sel is high and addr equals k. Its
build of the sequencer reads for 32 cycles and holds Start-up for 96 cycles
rather than 16, so that the 32 sets of holds are charged before the first
frame. The first frames after power-up in a column with the 16-cycle
start-up read tens of millivolts off (doc/failures.md, note 23).

The column bench runs at transistor level with a dark frame, a frame with
channel 13 dark among 31 at full scale, and a frame with channel k at
(k + 1)/32 of full scale. Every analog block of the 32 lanes and of the
bias generator comes from its extracted layout, and the two line followers
from cuna_ota's schematic. Its rows are column_order, column_crosstalk and
column_bias_settling in section 6, judged at the typical corner in CI by a
configuration of their own, signoff/cuna_column.toml, which runs beside the
channel's.
column_bias_settling compares the held cascode bias and vcm of lanes 0, 13
and 31, as their switches open in the first frame after Start-up, with the
third frame's. `make column-corners` runs the same bench at the other two
corners, and the table below gives all three. The tt and ff columns come
from `signoff sim signoff/cuna.toml column --corner
tt_27C_1v80,ss_n40C_1v70,ff_85C_1v90 -j 3` at commit 3bf7e83, and the ss
column from `make column-corners COLUMN_CORNERS=ss_n40C_1v70` at commit cb00516, beside .ci/run (38 minutes).

| Corner       | Channels out of order | Crosstalk (% of full scale) | Held bias, first frame against third (mV) | Full scale at the column (V) |
|--------------|-----------------------|-----------------------------|-------------------------------------------|------------------------------|
| tt_27C_1v80  | 0                     | 0.041                       | 0.111                                     | 0.526                        |
| ss_n40C_1v70 | 0                     | 0.052                       | 0.134                                     | 0.568                        |
| ff_85C_1v90  | 0                     | 0.432                       | 0.110                                     | 0.485                        |

The crosstalk is largest at ff_85C_1v90, where the dark channel among 31
at full scale reads 2.1 mV off, within the 1% limit.

The bench alone uses a relative
tolerance of 1e-3. Its frames integrate for 8 cycles (column_tint in
benches/common/frame.spice) rather than the nominal 20, because every
cycle of the 32 lanes costs about 3 s of simulation.

The run's cost was measured on the deck that `signoff sim signoff/cuna.toml
column --corner tt_27C_1v80` writes, run in ngspice on one thread with its
resource counters. At tint = 20 it took 18 minutes, of which 15 minutes were
transient analysis over 12,349 time points and 3 minutes were the expansion
of the kit's device subcircuits. About 36 time points fall in every clock
cycle, most of them where the time step regrows after a clock edge, so the
96-cycle start-up takes 27% of the run and every Read cycle about 57
points. At tint = 8 the run took 16 minutes beside three other ngspice runs
and read 0 channels out of order with the dark channel 0.007% of full scale
off its dark level. Within .ci/run at commit d7d6741, where it shares the
machine with the other benches, it took 22 minutes, with the bias
generator, holds and buffer on their schematics. With every block
extracted the run at tt_27C_1v80 took 36 minutes beside three other runs
(commit 3bf7e83), and 32 minutes with a 48-cycle start-up, which was not
kept. In .ci/run at commit 3b05d92 it took 56 minutes in signoff/cuna_column.toml,
beside the channel's configuration. The run stays over the
10 minutes aimed at, because the start-up and the three 32-cycle Reads are
fixed by the column.

The model runs the same pattern at the same tint at every corner
(`make model-column`, section 7), with no bias settling of its own.

The column was also run through a supply dip at the typical corner by `make
column-dip` (benches/column_dip.sp), outside CI, on the tree of commit
3184eb4 with the reset switch, CSC and CDS extracted. Six frames alternate
dark and a quarter of full scale on all 32 channels. vdd falls to 1.0 V for
20 us with 1 us edges, 4.25 us into the Integrate of frame 3, and is back
during its Read. Frame 3 itself reads up to 304 mV off. Frame 4, the first
to begin after vdd is back, reads within 0.004 mV of frame 2 over all 32
slots, and frames 5 and 6 read within 0.005 mV of frames 1 and 2. The run
took 44 minutes on one core beside a sign-off run. Two earlier runs, with
vdd's return on a clock edge, stopped at that instant on a time reversal
between ngspice and the co-simulated sequencer.

## 9 Faults and crossings

Six faults are planted in copies of the project by sign-off, each a slip
that a designer could make. Each must turn a passing row or check into a
failing one.

| Fault           | Patch                                  | Caught by                 |
|-----------------|----------------------------------------|---------------------------|
| short_cascode   | tests/faults/csc_short_cascode.patch   | miller_gain               |
| short_load      | tests/faults/csc_short_load.patch      | model_csc_gain            |
| pair finger swapped | tests/faults/cds_pair_finger_swapped.patch | LVS of cuna_cds    |
| early_sample    | tests/faults/seq_early_sample.patch    | sequencer_bench           |
| follower_left_out | tests/faults/bias_follower_left_out.patch | dip_recovery         |
| buffer finger on src | tests/faults/buf_follower_finger_on_src.patch | LVS of cuna_buf |

With the vcasp follower left out of the drawn bias generator and its
schematic, the cascode bias holds refill from the filtered line alone, and
the dip bench on a patched copy at commit 01acdec read two bad frames at
ss_n40C_1v70 (9.6 and 1.3 mV off) with `signoff sim`, the bias generator
extracted. In the buffer fault the first active finger of the native
follower has its gate on src, which LVS of cuna_buf reports.
The short cascode on a patched copy of the same commit read a Miller gain
of 5.1 at ss_n40C_1v70 in the csc bench.

The short load (M3 at 0.15 um) leaves the CSC without gain at every corner,
so the model bench reports the CSC gain of a straight line and none of the
model's other figures.

The corner crossings that the ranges allow (ss at 1.9 V, ff at 1.7 V, and
passives high against fast transistors and low against slow ones) are run
by `make crossings` and recorded in doc/crossings.md.

## 10 Against the source-follower cell

The CSC replaces the source-follower unit cell that readout groups use
today. A follower's gain is below one, so the column kT/C and the noise of
the CDS stage reach the input at full weight, while the CSC's gain of about
40 divides them. The measurements of the cited paper (Common Source Cascode
Amplifiers for Integrating IR-FPA Applications, abstract and measurement
results) showed substantially lower input-referred noise for its CSC cells
than for its followers.

The noise bench (benches/noise.sp) therefore carries a second lane beside
the CSC channel. In cuna_sf_channel the cell cuna_sf takes the place of
cuna_csc ahead of the same cuna_reset, cuna_cds, cuna_buf and 2 pF column,
with its own cuna_bias and its own detector of the same photocurrent,
0.5 pF and leakage diode, and both lanes are driven by the same bench
levels. The cell is a native NMOS follower of W/L = 10/0.9 at 5 uA, the size
and current of a unit cell's follower, with a transmission-gate row select
driven by shs and a sink copied from vbsf. It is a reference for this
comparison and not a mode of the channel. Each lane has its own .noise
analysis at its own CDS output, weighted and referred to its own node as the
noise row is, with the CDS kT/C over its own gain, and its own conversion
from the two ramps of the bench.

The SF cell is not drawn. It is simulated from its schematic with estimated
wire loads, while the CSC's integration node carries the wiring capacitance
of its extracted layout, which favours the SF lane slightly.

The table below gives both lanes at each corner. The shares are grouped
into the input device (the CSC's M1 fingers, or the follower), the CDS kT/C
over the lane's gain, the CDS OTA, the bench detector's leakage and the
lane's other devices. The SF lane's other devices are mostly its sink and
the vbsf diode and mirrors that bias it, which have no filter. The
noise_saving row holds the ratio to at least 3 at every corner, sf_noise
prints the SF lane's noise with no limit, and channel_noise holds the CSC
lane's noise row less the detector's leakage share to 45 e- at every corner.

<!-- generated: lanes -->
Generated by tools/datasheet.py from the noise bench folders of .ci/run in a fresh clone at commit 3b05d92 (exit 0 in 58 minutes).

| Corner | Lane | Conversion at the column (uV/e-) | Gain of the input cell | Noise (e-) | Input device (e-) | Column kT/C over gain (e-) | CDS OTA (e-) | Detector leakage (e-) | Other devices (e-) | SF over CSC |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | CSC | 14.684 | 38.8 | 51.5 | 34.5 | 5.5 | 8.5 | 12.3 | 34.8 | · |
| tt_27C_1v80 | SF | 0.379 | 0.78 | 784.5 | 117.2 | 209.2 | 396.4 | 12.4 | 632.9 | 15.2 |
| ss_n40C_1v70 | CSC | 15.745 | 40.5 | 41.0 | 27.4 | 4.5 | 6.7 | 10.5 | 27.6 | · |
| ss_n40C_1v70 | SF | 0.393 | 0.821 | 645.6 | 102.4 | 178.5 | 332.5 | 10.8 | 513.6 | 15.7 |
| ff_85C_1v90 | CSC | 13.531 | 36.8 | 77.4 | 41.8 | 6.4 | 10.6 | 47.8 | 42.4 | · |
| ff_85C_1v90 | SF | 0.388 | 0.808 | 872.3 | 130.4 | 216.2 | 430.0 | 48.7 | 714.0 | 11.3 |
<!-- end of generated: lanes -->

The SF lane reads 11 to 16 times the CSC lane's noise, more than the cited
paper's cells, because here the CDS OTA, the column kT/C and the follower's
own sink reach the SF lane's input through a gain near 0.8, while in the CSC
lane they are divided by about 40 and the CSC's own devices dominate.
