# CUNA corner crossings

## 1 Crossings

The channel's benches were run once at the crossings that the specification's
ranges allow beyond the three locked corners. The reset switch, the CSC stage
and the CDS stage are simulated from their extracted layouts, the other blocks
from their schematics. The figures below come from `make crossings` on the tree
of commit c532a44, which generates build/crossings/cuna_crossings.toml from
signoff/cuna.toml with the corners of tools/crossings_config.py and runs
`signoff sim` on the csc, noise, ramp, ota, frame, replica and startup benches.

The crossings are listed below.

| Crossing             | Process | vdd (V) | Temperature (C) | Resistors, capacitors |
|----------------------|---------|---------|-----------------|-----------------------|
| ss_n40C_1v90         | ss      | 1.9     | -40             | high                  |
| ff_85C_1v70          | ff      | 1.7     | 85              | low                   |
| ff_85C_1v90_rc_high  | ff      | 1.9     | 85              | high                  |
| ss_n40C_1v70_rc_low  | ss      | 1.7     | -40             | low                   |

## 2 Results

Each figure is judged against the limit of its row in the specification or
the project, although no row is checked at the crossings by sign-off.

| Figure (limit)                    | ss_n40C_1v90 | ff_85C_1v70 | ff_85C_1v90_rc_high | ss_n40C_1v70_rc_low |
|-----------------------------------|--------------|-------------|---------------------|---------------------|
| csc.gain (at least 20)            | 61.8         | 42.6        | 58.0                | 45.1                |
| csc.miller (at most 3)            | 1.39         | 1.45        | 1.69                | 1.16                |
| csc.gain_swing (at least 20)      | 61.8         | 39.6        | 58.0                | 41.3                |
| noise.enc_e (at most 100 e-)      | 40.6         | 84.6        | 69.7                | 54.1                |
| ramp.swing_v (at least 0.6 V)     | 0.90         | 0.66        | 0.83                | 0.65                |
| ota.pm_deg (at least 60)          | 79.4         | 81.0        | 82.4                | 77.2                |
| frame.ratio_error_pct (at most 2) | 0.71         | 0.51        | 1.27                | 0.19                |
| frame.bright_swing_v (at least 0.6 V) | 0.88     | 0.69        | 0.81                | 0.72                |
| replica.pm_deg (at least 60)      | 85.3         | 83.2        | 81.9                | 89.1                |
| startup.settle_us (at most 16)    | 10.1         | 9.6         | 10.8                | 10.0                |

Every figure meets its limit at every crossing.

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
