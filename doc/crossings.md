# CUNA corner crossings

## 1 Crossings

The channel's benches were run once at the crossings that the specification's
ranges allow beyond the three locked corners. The reset switch, the CSC stage
and the CDS stage are simulated from their extracted layouts, the other blocks
from their schematics. The figures below come from `make crossings` on the tree
of commit 72818da (the command that the target runs, with two cores), which
generates build/crossings/cuna_crossings.toml from signoff/cuna.toml with the
corners of tools/crossings_config.py and runs `signoff sim` on the csc, noise,
ramp, ota, frame, short, settle, replica and startup benches.

The crossings are listed below.

| Crossing             | Process | vdd (V) | Temperature (C) | Resistors, capacitors |
|----------------------|---------|---------|-----------------|-----------------------|
| ss_n40C_1v90         | ss      | 1.9     | -40             | high                  |
| ff_85C_1v70          | ff      | 1.7     | 85              | low                   |
| ff_85C_1v90_rc_high  | ff      | 1.9     | 85              | high                  |
| ss_n40C_1v70_rc_low  | ss      | 1.7     | -40             | low                   |

## 2 Results

Each figure is judged against the limit of its row in the specification or
the project, although no row is checked at the crossings by sign-off. The
margin column gives the smallest distance inside the limit over the four
crossings, in percent of the limit, and is negative where a crossing misses.

| Figure (limit)                         | ss_n40C_1v90 | ff_85C_1v70 | ff_85C_1v90_rc_high | ss_n40C_1v70_rc_low | Margin |
|----------------------------------------|--------------|-------------|---------------------|---------------------|--------|
| csc.gain (at least 20)                 | 43.2         | 37.0        | 45.4                | 30.5                | 53%    |
| csc.miller (at most 3)                 | 1.02         | 1.18        | 1.19                | 0.74                | 60%    |
| csc.gain_swing (at least 20)           | 43.2         | 35.2        | 45.4                | 27.3                | 37%    |
| noise.enc_e (at most 100 e-)           | 47.0         | 87.3        | 75.2                | 68.6                | 13%    |
| ramp.swing_v (at least 0.6 V)          | 0.91         | 0.67        | 0.87                | 0.57                | -4.3%  |
| ota.pm_deg (at least 60)               | 79.4         | 81.0        | 82.4                | 77.2                | 29%    |
| frame.ratio_error_pct (at most 2)      | 0.64         | 0.42        | 1.31                | 0.67                | 34%    |
| frame.bright_swing_v (at least 0.6 V)  | 0.98         | 0.71        | 0.88                | 0.79                | 19%    |
| short.ratio_error_pct (at most 2)      | 0.13         | 0.33        | 1.95                | 3.66                | -83%   |
| settle.residue_e (at most 10 e-)       | 4.0          | 2.8         | 13.0                | 0.4                 | -30%   |
| replica.pm_deg (at least 60)           | 99.2         | 89.3        | 93.8                | 93.8                | 49%    |
| startup.settle_us (at most 16)         | 10.8         | 10.3        | 12.2                | 10.4                | 24%    |

Three figures miss at the passive crossings, and they stand in
signoff/pending as crossing_rc_low and crossing_rc_high.

- At ss_n40C_1v70 with low resistors the constant-gm current is at its
  highest for the cold corner while the cascode drop, part of which follows
  the resistor corner, is at its lowest. M1 is then near triode, the gain
  falls from 30.5 at the reset point to 27.3 along the swing, the ramp
  swing is 0.57 V and the ratio error at tint = 4 is 3.7%.
- At ff_85C_1v90 with high resistors and capacitors the CSC output's time
  constant is the longest, and Settle leaves 3.5% of the node's reset
  sample, 13.0 e-, in the CDS difference. The ratio error at tint = 4 is
  1.95%, inside its limit by 2.5%.

Cascode drops that follow only temperature or only the resistor corner, and
a load degeneration 1.5 times longer, were tried on the schematic at these
crossings and at the corners (failure notes 25 and 30). Each met one of the
two passive crossings only by missing the other or a locked corner, so the
corners were kept and the crossings are listed.

The hold line follower and the supply-dip bench were added later and run
once at the same crossings with `signoff sim build/crossings/cuna_crossings.toml
follow dip` on the working tree of the supply-dip repair, in its final form
(the other benches were not run again there). Both meet their rows at every
crossing, as the table below shows.

| Figure (limit)                         | ss_n40C_1v90 | ff_85C_1v70 | ff_85C_1v90_rc_high | ss_n40C_1v70_rc_low | Margin |
|----------------------------------------|--------------|-------------|---------------------|---------------------|--------|
| follow.pm_deg (at least 60)            | 82.8         | 78.8        | 80.9                | 81.1                | 31%    |
| dip.bad_frames (at most 1)             | 0            | 0           | 0                   | 0                   |        |
| dip.first_error_mv (1 mV a frame)      | 0.016        | 0.020       | 0.068               | 0.147               | 85%    |
| dip.first_frame_mv (at most 0.3 mV)    | 0.082        | 0.003       | 0.001               | 0.001               | 73%    |

## 3 Miss found and mended

The first run of the crossings, on the tree of commit e1c3189, read a ramp
swing of 0.03 V at ff_85C_1v90_rc_high, although the ramp itself was straight
from 11 us on. The reset switch's charge injection lifted the integration
node by 1.2 mV when it opened, and the CSC output fell 50 mV below its reset
level, into the knee of the degenerated load, where the gain was about 10%
lower. A dummy of about half the switch's gate area, shorted on the node and
driven by the buffered rst one inverter delay after the switch opens, took
back most of that charge. The swing at that crossing is now 0.83 V, and the
locked corners kept their figures.
