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

## 4 Offset shares

The offset_sigma row is the spread of the second dark frame's level at the
column over 20 mismatch samples. CDS removes the reset switch, the CSC and
its biases from that level, so what remains is the CDS OTA's own offset, the
column buffer's Vgs, the vcm reference and the bias currents behind them.

Each device's share is the change of the dark level for a small step of the
parameter that the kit varies for mismatch, times that parameter's sigma at
the device's size. The steps are 2 mV of threshold for a MOSFET and 0.2% for
a res_high_po or cap_mim_m3_1 body. The sigmas are the spread of lone copies
of each size in the kit's mismatch model (160 copies of a MOSFET size, 800 of
a resistor or capacitor size), so each is known to about 6%. The logic
inverters that drive the switches are left out. `make offset-shares` runs the
steps on the schematics at tt_27C_1v80, because the extracted netlists rename
and split the drawn devices, and writes build/offset_shares/shares.txt. The
dark level is read to 1 uV, so a share below about 0.03 mV is not resolved.

The table below lists every device with a share of 0.15 mV or more, before
and after the sizing described below. Fractions are of the summed power.
Both columns come from `make offset-shares` on the schematics, before at
commit 3a6a4f9 and after at commit 0551c7a.

| Device            | Block       | Before (mV) | Before fraction | After (mV) | After fraction |
|-------------------|-------------|-------------|-----------------|------------|----------------|
| xota.xm1          | cuna_ota    | 1.62        | 0.038           | 1.66       | 0.181          |
| xota.xm2          | cuna_ota    | 1.62        | 0.038           | 1.66       | 0.181          |
| xota.xmp1         | cuna_ota    | 1.58        | 0.036           | 1.62       | 0.173          |
| xota.xmp2         | cuna_ota    | 1.57        | 0.035           | 1.61       | 0.170          |
| xota.xmn1         | cuna_ota    | 1.16        | 0.019           | 1.19       | 0.092          |
| xota.xmn2         | cuna_ota    | 1.16        | 0.019           | 1.18       | 0.092          |
| xbuf.xmf          | cuna_buf    | 6.95        | 0.688           | 0.71       | 0.034          |
| xbias.xmn0        | cuna_bias   | 1.01        | 0.015           | 0.66       | 0.029          |
| xbias.xmn1        | cuna_bias   | 0.79        | 0.009           | 0.44       | 0.013          |
| xbias.xmp0        | cuna_bias   | 0.71        | 0.007           | 0.39       | 0.010          |
| xbias.xrt         | cuna_bias   | 0.95        | 0.013           | 0.32       | 0.007          |
| xbias.xmn8        | cuna_bias   | 1.92        | 0.052           | 0.29       | 0.006          |
| xbias.xmp9        | cuna_bias   | 0.48        | 0.003           | 0.26       | 0.005          |
| xbias.xmn4        | cuna_bias   | 0.49        | 0.003           | 0.20       | 0.003          |
| xbuf.xmk          | cuna_buf    | 1.16        | 0.019           | 0.17       | 0.002          |
| xbias.xrb         | cuna_bias   | 0.48        | 0.003           | 0.17       | 0.002          |
| Sum of all shares |             | 8.37        |                 | 3.90       |                |
| offset_sigma      |             | 6.89        |                 | 4.18       |                |

The offset_sigma line is the row's own figure, from `signoff sim
signoff/cuna.toml offset --samples 20` with the reset switch, CSC and CDS
extracted, at the same two commits. The sample sigma lies within the 95%
interval of a 20-sample sigma about the sum of the shares at both commits
(0.82 and 1.07 of it, against 0.68 to 1.32).

Before the sizing the buffer's native follower carried two thirds of the
offset power. It was 2.8/0.5, with 7.7 mV of threshold sigma, and the kit
bins the native device only up to L = 0.9 um. It is now 180/0.5 in 36
fingers, with 0.78 mV, and runs in weak inversion, which raises the dark
level at the column from 1.18 V to 1.36 V at tt_27C_1v80 and halves the
level's change with the sink current. The sink and its vbsf reference are
now 4 um long, the vcm string is 1.05 um wide at three times its length,
and the clamp reference XMN4 is 1/16. Each of these keeps its W/L and its
ratio to the device that it copies.

With the buffer and bias sized, the CDS OTA's input pair, folded current
sources and sink mirror gave 3.68 mV of the 3.90 mV, and the blocks outside
the OTA 1.29 mV together. The OTA was enlarged at the same time for its
flicker noise (doc/failures.md, note 39), with the pair at 56/1, the folded
sources at 16.5/2 and the sinks at 6/3, which lowers the sigma of the pair's
threshold difference from 2.7 mV to about 0.65 mV by the kit's mismatch
formula. With both
changes, `signoff sim signoff/cuna.toml offset --samples 20` at commit
728a4f2 (reset switch, CSC and CDS extracted) reads 1.60 mV, which meets the
specification's 2 mV stretch row. The device shares were not run again on
that commit.
