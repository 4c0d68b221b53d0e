# CUNA operating point

## 1 CSC and bias

The CSC input device M1 (low-threshold PMOS, 70/1) runs at 16 to 29 uA over
the corners with a 2.3 kohm source degeneration. Its current is set by a
constant-gm reference in cuna_bias, a beta multiplier of M1's own device at
M1's length and current density with a res_high_po resistor. gm1 therefore
follows 1/R of the poly, and the CSC gain, set by gm1, RS and the poly load
XRG, is a ratio of poly resistors. The reference's copy feeds the load-bias
line, and the replica loop sets vrst so that the replica copy of M1 carries
the load current, so the CSC carries 15 times the reference.

M1's drain d1 is held about 0.25 V below vdd by the cascode M2. Its gate bias
copies M2's current density under a poly drop that adds a copy of iref,
whose drop follows the resistor corner, to a smaller copy of the constant-gm
reference, whose drop follows temperature. The load M3 (low-threshold NMOS,
60/1) has an 8.4 kohm source degeneration and is diode-connected onto its
3 pF hold while rst is high, so the CSC output after reset sits at the
load's own diode level.

The figures below are node voltages at the reset operating point of the csc
bench, from `signoff sim signoff/cuna.toml csc --schematic` at commit
72818da, because the extracted netlist labels only the ports of the drawn
CSC. The gains are those of the same run in the integrating state (reset,
clamp and hold switches open, biases held). The settling time constant is
taken from the share of a charge packet that Settle leaves in the CDS
difference in the settle bench of the same commit with the reset switch,
CSC and CDS extracted, as tau = 3 us / ln(1 / share).

| Figure                              | tt_27C_1v80 | ss_n40C_1v70 | ff_85C_1v90 |
|-------------------------------------|-------------|--------------|-------------|
| CSC current (uA)                    | 21.6        | 16.2         | 28.5        |
| vrst (V)                            | 1.193       | 0.920        | 1.440       |
| CSC output after reset (V)          | 0.688       | 0.703        | 0.684       |
| Load source s3 (V)                  | 0.172       | 0.139        | 0.203       |
| M1 drain d1 (V)                     | 1.576       | 1.514        | 1.644       |
| M1 source s1 (V)                    | 1.750       | 1.658        | 1.841       |
| vcasp (V)                           | 0.993       | 0.753        | 1.215       |
| vcm (V)                             | 1.180       | 1.115        | 1.246       |
| CSC gain at the reset point (V/V)   | 41.4        | 43.3         | 38.9        |
| Lowest gain over the swing (V/V)    | 41.3        | 43.3         | 38.9        |
| Gain below its peak at reset (%)    | 1.1         | 1.4          | 1.1         |
| Miller gain, worst over the swing   | 1.02        | 1.07         | 0.93        |
| Settling time constant (us)         | 0.65        | 0.66         | 0.55        |

Reset and Settle together last 7 us. Settle alone is 4.6 time constants at
ss_n40C_1v70, which leaves 1.0% of the node's reset sample in the CDS
difference.

The CSC was then changed for noise (doc/failures.md, notes 35 to 38). RS is
30 um long instead of 40 um (about 0.4/gm1), XRG 350 um instead of 470 um,
and a 0.52 pF MIM load on the output joins C1 of the CDS stage, so the gain
stays near 40 and the output time constant takes most of what Settle covers.
The figures of the changed CSC below come from the csc bench on the
schematic and the settle bench with the reset switch, CSC and CDS extracted,
both from `signoff sim` at commit 329bc88. The table above was not
regenerated.

| Figure                              | tt_27C_1v80 | ss_n40C_1v70 | ff_85C_1v90 |
|-------------------------------------|-------------|--------------|-------------|
| CSC output after reset (V)          | 0.688       | 0.702        | 0.684       |
| CSC gain at the reset point (V/V)   | 39.1        | 41.0         | 37.0        |
| Gain below its peak at reset (%)    | 1.5         | 2.0          | 1.2         |
| Miller gain, worst over the swing   | 1.03        | 1.07         | 0.97        |
| Settling time constant (us)         | 0.66        | 0.81         | 0.55        |
| Settle residue (e-)                 | 3.7         | 7.4          | 1.7         |

Settle is now 3.7 time constants at ss_n40C_1v70 and leaves 2.5% of the
node's reset sample.

## 2 Noise shares

Each device's weighted share of the read noise is written by the noise
bench's post step into noise_shares.txt. The five largest at each corner are
listed below, from `signoff sim signoff/cuna.toml noise --schematic` at
commit 329bc88, because the extracted netlist renumbers the devices and
splits M1 into its fingers. The extracted totals of the same commit are
51.6 e- (tt), 40.9 e- (ss) and 77.6 e- (ff).

| Rank | tt_27C_1v80, 51.7 e-  | ss_n40C_1v70, 40.9 e- | ff_85C_1v90, 75.8 e-   |
|------|-----------------------|-----------------------|------------------------|
| 1    | M1 34.6 (1/f 18.4)    | M1 27.2 (1/f 16.1)    | detector leakage 46.6  |
| 2    | XRD 25.1              | XRD 19.4              | M1 41.1 (1/f 19.7)     |
| 3    | XRS 18.7              | XRS 15.8              | XRD 30.3               |
| 4    | M3 14.8 (1/f 3.7)     | M3 10.7 (1/f 2.9)     | XRS 21.0               |
| 5    | detector leakage 12.3 | detector leakage 10.5 | M3 18.6 (1/f 4.5)      |

Figures are in e- rms at the integration node. The detector leakage is the
shot noise of the bench's leakage diode, which is part of the detector model
and is counted in the row. At 85 C it is the largest single share. The CDS
OTA's largest device, a half of its input pair, is 4.9 e- at tt and 5.9 e-
at ff, against 12.7 e- at ff before its pair, fold sources and sinks were
enlarged (note 39).

Before these changes, at commit 72818da, the load degeneration was made 1.25
times longer for the XRD share, and it brought the noise row at ff_85C_1v90
from 89.4 to 86.9 e-.

## 3 Hold line follower

A follower (cuna_follow) in the bias generator drives the vcasp line into
the per-channel cascode bias holds. It is an NMOS low-threshold pair with a
low-threshold PMOS mirror, a 2.5 uA tail copied from vbota and a 0.5 pF MIM
load. The bias generator's own cascodes and the replica stay on the filtered
line, so only the holds see the follower's output. Its noise is sampled
with the hold during Reset and is a constant through the CDS interval. The
vcm holds need no follower, because they sample the reference string
directly through Reset and Settle, and a follower's offset there would add
to every channel's dark level (failure note 33).

The figures below come from `signoff sim signoff/cuna.toml follow` at each
corner on the working tree of the supply-dip repair. The offset is the
follower's output against its input at DC with the hold apart.

| Figure                                   | tt_27C_1v80 | ss_n40C_1v70 | ff_85C_1v90 |
|------------------------------------------|-------------|--------------|-------------|
| Loop gain at DC                          | 81.7        | 75.8         | 82.4        |
| Crossing, hold apart (MHz)               | 5.9         | 5.1          | 6.7         |
| Phase margin, hold attached (deg)        | 125.4       | 99.9         | 100.8       |
| Phase margin, hold apart (deg)           | 80.7        | 83.0         | 78.6        |
| Offset (mV)                              | 2.7         | 2.4          | 3.4         |
