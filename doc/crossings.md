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

The channel's benches were run again at the four crossings once every
analog block was drawn, with `signoff sim build/crossings/cuna_crossings.toml
csc noise ramp ota frame short settle replica startup follow dip read_droop
--samples 0 -j 4` on the tree of commit 01acdec, the configuration that
`make crossings` generates. The reset switch, CSC, CDS stage, bias
generator, holds and buffer are simulated from their extracted layouts, and
the source-follower reference lane and the follower bench's own follower
copy from their schematics. This run replaces the one at commit 01619ec,
which had the bias generator, holds and buffer on their schematics.

Each figure is judged against the limit of its row in the specification or
the project, although no row is checked at the crossings by sign-off. The
margin column gives the smallest distance inside the limit over the four
crossings, in percent of the limit, and is negative where a crossing misses.
channel_noise misses at the locked corners too and stands in signoff/pending.

| Figure (limit)                         | ss_n40C_1v90 | ff_85C_1v70 | ff_85C_1v90_rc_high | ss_n40C_1v70_rc_low | Margin |
|----------------------------------------|--------------|-------------|---------------------|---------------------|--------|
| csc.gain (at least 20)                 | 41           | 35.7        | 42.9                | 30.1                | 50%    |
| csc.miller (at most 3)                 | 1.03         | 1.17        | 1.22                | 0.79                | 59%    |
| csc.gain_swing (at least 20)           | 41           | 34.6        | 42.9                | 26.9                | 35%    |
| noise.enc_e (at most 100 e-)           | 40.7         | 77.8        | 67.7                | 55.5                | 22%    |
| noise.channel_noise_e (at most 45 e-)  | 39.1         | 61.5        | 48.8                | 54.4                | -37%   |
| noise.noise_saving (at least 3)        | 15.5         | 11.6        | 12.2                | 12.0                | 286%   |
| noise.dynamic_range (at least 430)     | 884          | 463         | 532                 | 649                 | 7.7%   |
| ramp.swing_v (at least 0.6 V)          | 0.91         | 0.74        | 0.88                | 0.63                | 5.4%   |
| ota.pm_deg (at least 60)               | 75.4         | 72.6        | 73.3                | 78.2                | 21%    |
| frame.ratio_error_pct (at most 2)      | 0.57         | 0.95        | 1.47                | 0.54                | 26%    |
| frame.bright_swing_v (at least 0.6 V)  | 1.02         | 0.74        | 0.92                | 0.83                | 23%    |
| short.ratio_error_pct (at most 2)      | 0.47         | 0.61        | 2.39                | 2.98                | -49%   |
| settle.residue_e (at most 10 e-)       | 6.2          | 2.5         | 13.5                | 0.6                 | -35%   |
| replica.pm_deg (at least 60)           | 99.1         | 88.3        | 91.8                | 93.5                | 47%    |
| startup.settle_us (at most 16)         | 11.3         | 10.6        | 12.1                | 10.9                | 25%    |
| follow.pm_deg (at least 60)            | 83.0         | 79.1        | 81.1                | 81.4                | 32%    |
| dip.bad_frames (at most 1)             | 0            | 0           | 0                   | 0                   | 100%   |
| dip.first_frame_mv (at most 0.3 mV)    | 0.030        | 0.002       | 0.014               | 0.003               | 90%    |
| read_droop.droop_pct (at most 0.1%)    | 0.025        | 0.043       | 0.042               | 0.029               | 57%    |

Three figures miss at the passive crossings, and they stand in
signoff/pending as crossing_rc_low and crossing_rc_high.

- At ss_n40C_1v70 with low resistors the constant-gm current is at its
  highest for the cold corner while the cascode drop, part of which follows
  the resistor corner, is at its lowest. M1 is then near triode, the gain
  falls from 30.1 at the reset point to 26.9 along the swing, and the ratio
  error at tint = 4 is 2.98%. The ramp swing meets its limit there by 5%.
- At ff_85C_1v90 with high resistors and capacitors the CSC output's time
  constant is the longest, and Settle leaves 13.5 e- of the node's reset
  sample in the CDS difference. The ratio error at tint = 4 is 2.39%, which
  was 1.95% before the source degeneration was shortened (failure note 38)
  and 2.28% before the CDS stage's routing was mended (design review L2).

Cascode drops that follow only temperature or only the resistor corner, and
a load degeneration 1.5 times longer, were tried on the schematic at these
crossings and at the corners (failure notes 25 and 30). Each met one of the
two passive crossings only by missing the other or a locked corner, so the
corners were kept and the crossings are listed.

## 3 Rerun after the CDS input-switch change

With rst asserted through Read and the CDS input switch at 2/0.35 (NMOS)
and 1.4/0.5 (PMOS) (failure note 53), the benches below were run again at
the four crossings with `signoff sim build/crossings/cuna_crossings.toml`
on the circuit of commit 7a6eb1d, every analog block extracted (short and
settle with `-j 8`, late_read and read_droop with `-j 3`, and read_droop at
tint = 4 with `--at tint=4 -j 2`). The csc, noise, ramp, ota, frame,
replica, startup, follow and dip benches were not rerun on that circuit,
and their figures above come from commit 01acdec.

| Figure (limit)                                | ss_n40C_1v90 | ff_85C_1v70 | ff_85C_1v90_rc_high | ss_n40C_1v70_rc_low |
|-----------------------------------------------|--------------|-------------|---------------------|---------------------|
| short.ratio_error_pct (at most 2)             | 0.31         | 0.65        | 2.49                | 3.33                |
| settle.residue_e (at most 10 e-)              | 6.6          | 2.8         | 13.3                | 0.7                 |
| late_read.ratio_error_pct (at most 2)         | 0.68         | 1.14        | 2.50                | 3.32                |
| read_droop.droop_pct, tint = 20 (at most 0.1) | 0.032        | 0.049       | 0.038               | 0.041               |
| read_droop.droop_pct, tint = 4 (at most 0.1)  | 0.051        | 0.069       | 0.055               | 0.066               |

At the two passive crossings the last slot of the 32-cycle Read reads
within 0.006% of full scale of the first, so the late_read misses there are
those of the short bench, whose causes are given in section 2. The short
bench's ratio errors there were 2.39% and 2.98% before the change.

## 4 Miss found and mended

The first run of the crossings, on the tree of commit e1c3189, read a ramp
swing of 0.03 V at ff_85C_1v90_rc_high, although the ramp itself was straight
from 11 us on. The reset switch's charge injection lifted the integration
node by 1.2 mV when it opened, and the CSC output fell 50 mV below its reset
level, into the knee of the degenerated load, where the gain was about 10%
lower. A dummy of about half the switch's gate area, shorted on the node and
driven by the buffered rst one inverter delay after the switch opens, took
back most of that charge. The swing at that crossing is now 0.83 V, and the
locked corners kept their figures.
