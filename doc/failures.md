# CUNA design failures

Each failure met while bringing up the first channel is listed with its cause
and fix. All were seen in schematic simulation.

## 1 Load mirror at a quarter of its current

The CSC load ran at 8 uA instead of 30 uA. Its bias diode had been drawn as
one finger of the load rather than a fifteenth of it, so the gain came out at
24. The diode is now a fifteenth of the load.

## 2 Replica loop out of range at the corners

With a PMOS follower on vrst and a PMOS-input error amplifier, the loop
saturated at ss_n40C_1v70 and ff_85C_1v90, because vrst spans 0.8 to 1.4 V
over the corners and the follower's gate could not follow. The inputs are now
shifted up into an NMOS pair that drives a native NMOS follower. At
ss_n40C_1v70 the pair then lost its headroom under a standard-threshold PMOS
mirror, which gave a second operating point with vrst at 0.48 V. The mirror
is now low-threshold.

## 3 Curvature of the input device

The frame ratio error was 3 to 5% at 2I. Static and transient runs of the CSC
alone showed the curvature of the exponential input device. A source
degeneration resistor of about 1/gm1 on M1 and its replica, with the poly load
raised to keep the gain, brought the CSC ratio error to 0.2%.

## 4 Reset level spread with a degenerated input

With a narrow degeneration resistor the CSC output after reset fell to 0.27 V
in one mismatch sample, because the resistor's mismatch sets the current
directly. The resistor was widened to 4 um. The load was then widened and
lengthened and the reset output level raised to 0.6 V, because the load's
current mismatch times the output resistance still reached the load's knee.

## 5 Nonlinear coupling onto a held bias

With the load bias sampled on a 0.5 pF capacitor, the load's gate-drain
capacitance coupled the output swing onto the held bias and cut the gain by a
third. The hold capacitor is now 3 pF.

## 6 Select switch in the DC path

The column sink sat after the select switch, whose level-dependent resistance
dropped signal and added 3% of ratio error. The sink now sits on the
follower's source and runs only while sel is high.

## 7 Detector diode at forward bias

In the 100 times full-scale frame the integration node falls below ground,
and the kit diode pw2nd_05v5 used for the detector's leakage stopped the
transient with a time step too small. The pw2nd_05v5_nvt diode runs through.

## 8 Output buffer select switch at ss

Standard-threshold transmission gates stopped conducting near 0.9 V at
ss_n40C_1v70. The input and select switches use low-threshold devices.

## 9 Load noise on top after the CDS reference was held

With vcm held per channel the noise was still 143 e- at tt, and the load
XM3 alone gave 128 e-. Its transconductance was close to M1's, and M1's
degeneration halves the stage's Gm, so the load counted about three times
in power. A 6.7 kohm source degeneration on the load cut its share to
about 25 e-.

## 10 Input device in triode at ss

The weak diode that made vcasp left M1 with 0.08 V at ss_n40C_1v70, so the
gain in operation was 20 and the Miller gain rose. vcasp is now a copy of
M2's current density under a fixed poly drop from vdd.

## 11 Hold switch open at ss

The degenerated load's bias sits near 1.1 V at ss, where the minimum NMOS
hold switch no longer conducted, and the held bias never charged. The hold
switch is a transmission gate.

## 12 Replica loop oscillating at ss

With the degenerated load in the replica, the replica's output node gained
impedance and the loop oscillated rail to rail near 2 MHz at ss, which
rippled every bias line. The dominant capacitor was raised as a first
measure, and the loop was then compensated with a zero.

## 13 Gain rising along the ramp

With a long, large load on a floating 3 pF hold, the load's gate followed
its source and drain through the gate capacitances near the load's knee,
and the gain rose by 15% over the swing at ff. A shorter load, a higher
reset output level and a reference string taken across vdd removed most of
it, and the load's reset scheme (section 14) the rest.

## 14 Reset output level spread over mismatch

After the gain rose to 60, the reset output level carried the replica's
mismatch times the gain, 112 mV sigma at tt, and one of eight samples read a
36% frame ratio error. Scaling each device pair showed M1 against its
replica copy on top. The load is now diode-connected onto its hold during
reset, which brought the spread to 11 mV sigma.

## 15 Clamp too weak for a 100x pixel

At 100 times full scale the clamp let the CSC output rise 0.2 V above its
level during Settle, so the reference was taken high and the frame read
less than the 20x frame. The clamp follower is four times wider and its
level 0.3 V above the replica's target.

## 16 Ramp window opened early

The ramp's INL window opened 0.1 us after the clamp, before the CDS output
followed the ramp, and at ss the conversion gain ran the ramp into the top
of the range during Settle. The window opens 0.5 us after the clamp and the
ramp is scaled to each corner's conversion gain.

## 17 Short integration time at full scale

Frames at tint = 4 must keep the ratio of a full-scale and a half-scale
frame within 2%. Three attempts are recorded.

| Attempt | Circuit | Worst ratio error |
|---------|---------|-------------------|
| 1 | First channel, clamp 0.45 V above the reset level, bench at twice the full-scale charge | 23.3% (ff_85C_1v90) |
| 2 | Full scale defined once (36,000 e-), degenerated load, clamp 0.4 V above the reset level | 13.3% (tt_27C_1v80) |
| 3 | Load diode-connected onto its hold during reset, clamp 0.3 V above the replica target, reset injection dummy | 22.1% (ss_n40C_1v70), 2.5% at tt, 0.7% at ff |

The cause was the range. The 3 settle cycles integrate 3/4 of full scale
before the clamp opens at tint = 4, and the conversion gain at ss was 1.5
times that at ff, where full scale is defined, so full-scale charge at ss
ran past the top of the CSC range.

A fourth attempt met the row. The CSC current follows a constant-gm
reference, the cascode drop is held over corners and the poly load is
shorter. The CSC gain at the reset point now lies between 36.9 and 41.6 at
the three corners, and the worst ratio error is 0.68% (ss_n40C_1v70) in
`signoff sim signoff/cuna.toml short` at commit b235868, with the reset
switch, CSC and CDS extracted.

## 18 Replica loop margin and start-up

With the degenerated load in the replica, the loop crossed near 2.5 MHz,
above the replica's poly-loaded output pole near 1 MHz, and had 8 to 25
degrees of margin. A 29 pF capacitor with a zero resistor brought it to at
least 80 degrees. The amplifier's tail then needed 35 to 50 us to slew that
capacitor from a supply ramp, so a start-up aid charges g from x while fast
is high, and stops short of the working point. A first loop break at the
replica's gate left the path through the integration node and the CSC closed
in the reset phase, so the break was moved to the follower's output port
vrst_out.

## 19 Layout and extraction

Three faults were met while drawing. The input pair's end dummies of the
CDS stage, with their gates on vss and both sides on foldl, were not dropped
by LVS, so they are now in the OTA's schematic. Wires within 1.34 um of a
MIM edge broke capm.11 and capm.2b, so the capacitor rows are 6 um apart.
The snake resistors of the CSC extracted longer than drawn by a bend
allowance that changes with leg length, so their legs are set from
extraction runs (XRD 59.02 um, XRG 700.1 um against 59 and 700).

## 20 Channel model

The first model integrated the node through Reset. Its reset handler read
the new level of rst, so at the fall of rst it added the whole reset
interval to the node's drop. This cancelled in the CDS difference while the
CSC fit was linear, and moved the read value once the cubic fit was used.
The handler now integrates with the state that held before the change. A
second fault was in Icarus, which did not match a string in a case
statement inside a task and left every parameter at its default while the
run still exited with status 0. The parameter names are now compared with
if statements, and the model bench fails on any "ERROR" that vvp prints.

The first model also drew read noise at every fall of shs, including the
release from an unknown level at power-up. Samples are now taken on true
falling edges only.

## 21 Short-load fault shorted the CSC layout

With the load M3 at 0.15 um, the CSC layout script placed the vss taps
between the load's drain and source stripes at a pitch they no longer fit,
and extraction found out shorted to vss. A tap now goes between two stripes
only where the pitch is at least 1.0 um. The drawn CSC at its own length
is unchanged, which a layer-by-layer XOR of the GDS before and after showed
(no difference on any layer). With that, the short-load fault extracts and
leaves the CSC without gain at every corner.

The ramp bench divided by the column's slope to scale its second pass. With
a dead CSC that slope is zero and ngspice stopped with an error, which is a
crash and not a caught fault. The ramp is now left unscaled when the column
does not fall, so the post script rejects the record instead.

## 22 Full scale at the fast corner

Full scale (36,000 e-) was sized for 0.6 V at the column at ff_85C_1v90.
The model bench's frames now give 0.55 V there (0.69 V at tt), and the
transistor frame bench agrees (0.137 V at a quarter of full scale at ff).
The conversion gain fell with the drawn CSC and its extracted node
capacitance (757 fF at ff against the 0.5 pF detector). Full scale is a
definition of the project and no row depends on it reaching 0.6 V at ff,
so it is kept, and the datasheet states the full-scale step at each corner.

## 23 Column holds charged too slowly

The first transistor runs of the column read a dark level that rose by
about 25 mV a frame and misread 28 of 32 slots, with the dark channel 5 to
6% of full scale off its level. The shared vcasp and vcm lines held their
levels, but each lane's holds did not. The lines come from weak sources (a
300 kohm resistor and a resistor string behind filters of about 265 kohm
and 2 to 5 pF), and 32 holds of 3 pF take tens of microseconds to charge
from them, while each Reset lasts 4 us. The held cascode bias read 0.37,
0.41 and 0.50 V in the first three frames against a 0.91 V line.

Two changes mend it. The column drives vcasp and vcm through unity-gain
followers (two cuna_ota), and its build of the sequencer holds Start-up (rst
high, filters bypassed) for 96 cycles instead of 16, so the holds charge
before the first frame. The single channel keeps 16. A review run of the
bias with 64 holds found that the longer start-up alone left the held
cascode bias 90 to 110 mV short at every corner. With the followers the
holds come within 1 mV of their lines in 26 to 30 us at tt and ff, and in
108 us at ss_n40C_1v70, where the held cascode bias is still 0.94 mV short
at the end of the first Reset. The phase counter is 8 bits wide, so the
sequencer now refuses a start-up or Read longer than 255 cycles.

## 24 Input device in triode with a constant-gm current

A first constant-gm reference set the CSC current near 30 uA at tt, as
before. Its current rises with a low resistor corner and with temperature,
so at ff_85C_1v90 it reached 40 to 45 uA, the larger drop across RS and
M2's larger gate-source voltage left M1 with about 0.15 V against a Vdsat
near 0.2 V, and the gain fell to 24 to 28. The reference now gives 21 uA at
tt, 16 uA at ss and 28 uA at ff.

## 25 Gain rising along the swing with a tracking cascode drop

The cascode bias was first fed from the constant-gm reference alone, so its
drop across the poly followed temperature (0.25 V at ss to 0.36 V at ff).
At ff the extra drop left the CSC gain rising by 7% along the swing, and
the ratio error at tint = 4 was 2.5%. A drop of 0.21 V put M1 in triode at
ss instead (3.2%). The cascode bias now adds a copy of iref, whose drop
follows the resistor corner, to a smaller constant-gm copy, so the drop
stays near 0.25 V. The ratio error is then 0.7% or less at the three
corners.

## 26 Noise of the reset level shift

The first level shift between the CSC output and the load's hold kept its
two 0.5 uA sources on the CSC output through the CDS interval. Their
current noise added 20 and 15 e- at ff_85C_1v90 and the noise row read
89.3 e-. The shift is now a single current that flows only while rst is
high and is cut off two gates after the hold opens, so nothing of it is
on the CSC output when the CDS stage samples.

## 27 Operating points in the replica's dead state

With the new bias, the operating point of the noise and csc benches at tt
fell into the replica loop's second, dead state (vrst near 0.17 V). It is a
solution of the DC equations only. A transient from it, with fast low and
the channel integrating, was run at the three corners: with the start-up
aid gated by fast, as it was then, vrst came within 5 mV of its working
level in 34 us (ss), 42 us (tt) and 43 us (ff), carried by the amplifier's
tail alone, and with the ungated aid of note 31 in 3.4 to 4.2 us. The first
wording of this note said that a transient leaves the state only through
the start-up aid, which the gated run disproved. The csc bench now gives
ngspice a starting guess for vrst (.nodeset), which moves no working level.
The noise bench had the same guess at first, but on the final circuit its
operating points land on the working state without it, and with it the
planted short-load fault stopped the noise run at ff_85C_1v90 with a time
step too small instead of failing its row, so the guess was taken out of
that bench.

## 28 Reset-level shift at high resistors

The gated shift current came from the OTA tail line, a copy of iref, and
lowered the CSC output by that current times the output resistance, which
the poly load sets. At ff_85C_1v90 with high resistors the shift was
therefore largest, the reset level fell to 0.53 V, and the ramp read a
swing of 0.13 to 0.21 V (from `make crossings`). Without the shift the same
crossing reads 0.88 V, and the three corners still convert full scale at
tint = 4 (47,000 e- or more), so the shift was removed.

## 29 Noise conversion read from a single ramp

The noise bench took the conversion gain from one ramp of a quarter of full
scale, with the integration node tied to vrst at DC by a large inductor
that carries its leakage. On the extracted channel at ff_85C_1v90 the node
took a further 14 pA in the transient that the operating point does not
show, so the node fell 19% faster than its photocurrent alone would make
it fall. The conversion then read 18.5 uV/e- against 16.8 on the schematic,
and the noise row read 74.8 e- against 88.7 e-. A ramp at twice the current
moved the node capacitance from 630 to 686 fF, which showed a fixed extra
current and not a wrong capacitance. The bench now runs the ramp at one and
two times its current and takes the node capacitance, the gains and the
conversion from the difference of the two runs, in which such a current
cancels. The extracted and schematic figures at ff then agree within 1%.

## 30 Noise margin at the fast corner

With the conversion measured correctly, the noise row at ff_85C_1v90 read
89.4 e-, inside the 90 e- margin by 0.6%. The largest shares there that the
channel sets are M1 (44 e-) and the load degeneration XRD (39 e-). A
constant-gm current 15% higher cut only 1 e- and narrowed the range at
tint = 4, and a degeneration 1.5 times longer cut 7.5 e- but raised the
reset level by 0.07 V, which took the range at tint = 4 at ss to 34,700 e-
and the ratio error at ss to 2.6%. A degeneration 1.25 times longer with a
poly load of 470 um gives 86.9 e- with a range of 43,900 e- at ss.

## 31 Supply dip without a reset

With vdd at 1.0 V for 20 us in mid-Integrate and no rst_n pulse, the three
frames that began after vdd was back read 50.8, 5.8 and 2.6 mV off at
ss_n40C_1v70 (the dip bench on the circuit of commit f17a728). Two parts of the bias recovered
slowly. The replica loop's start-up aid was gated by fast, so after the dip
g climbed back on the amplifier's 0.5 uA tail into 29 pF and vrst took
28 us to return. The per-channel holds of vcasp and vcm refilled from the
filtered lines, behind about 575 kohm, during each 4 us Reset, so a hold
regained only a quarter to a third of its error a frame. During the dip
the vcasp hold's PMOS switch also conducted, once the held level stood
above the dipped vdd.

The aid is now ungated. It conducts only while x sits far above vref0, as
after a dip or at start-up, and is off at the working point. The cascode
bias holds are refilled through a follower in the bias generator
(cuna_follow), which settles a hold within a Reset while the bias's own
cascodes and the replica stay on the filtered line. The vcm holds sample
the reference string directly, through Reset and Settle (note 33). The
first frame after vdd is back then reads within 0.32 mV at every corner
(0.32 mV at ss_n40C_1v70), and dip_recovery counts no bad frame.

## 32 First frame after Start-up at ss

The first dark frame after Start-up read 2.2 to 2.6 mV below the fourth at
ss_n40C_1v70, because the held vcm was 3 mV short in frame 1. Its filter
bypass was an NMOS passing about 1.1 V with its gate at 1.7 V, which at
ss and -40 C barely conducted. The vcm filter is gone (note 33), and the
vcasp bypass is now a transmission gate with a low-threshold PMOS half at
its shortest length of 0.35 um. The first dark frame then reads within
0.05 mV of the fourth at every corner.

## 33 Offset of a vcm follower

The first repair of note 31 had a follower on vcm as well as on vcasp. Its
first cut (pair at 8/1, mirror of standard PMOS at 4/2) had a loop gain near
65 and a systematic offset of up to 22 mV at the vcm level at ss_n40C_1v70,
where the mirror's diode left the input device on its side only 0.3 V. A
pair of 8/2 and a low-threshold mirror raised the loop gain to about 80 and
brought the systematic offset within 3.4 mV. Its random offset, though,
adds straight to every channel's dark level, and offset_sigma in .ci/run at
commit ddac546 read 9.2 mV over 20 samples against 5.6 mV before. The same
offset bench with the vcm follower and filter taken out read 6.9 mV.

vcm therefore comes straight from the reference string, with no filter and
no follower. From the string's tap, about 200 kohm with the hold switch at
ss_n40C_1v70, a hold sampled only in Reset was still 1.8 mV short in the
first frame after a supply dip, so the vcm hold now samples through Reset
and Settle, which leaves it within 0.02 mV. The follower stays on vcasp,
whose offset only moves the cascode's gate and leaves the dark level.

## 34 Settle residue at ss with vcm from the string

The settle_residue row at ss_n40C_1v70 rose from 3.1 e- to 6.0 e- with the
repairs of notes 31 to 33, against its 10 e- limit. Runs of the settle
bench at ss on copies, each with one change from the channel at commit
f17a728, read 3.1 e- for that channel, 3.4 e- with the slew aid ungated and
6.4 e- with vcm taken straight from the string. The vcasp follower and the
transmission-gate bypass each left the figure near 6 e- when taken back out
of the repaired channel, and a vcm follower on the filtered line read 7.0 e-.
So the rise follows the vcm source. In every raised run the packet's frame
read the same level as before, while the dark frame before it read 0.4 mV
higher, so the rise may be a level shift between those two frames rather
than a slower settling of the CSC. Its cause was not isolated further. The row is met with 40% margin, and a stiffer string (twice the
current) read 6.8 e-, so the string was kept.


## 35 Slower CSC output pole

The white shares of the CSC (M1, XRD, XRS and M3's thermal part) are
integrated over the output time constant, so a MIM load on the CSC output
was tried first. On the schematic at commit 3a6a4f9, with 1, 2 and 4 pF
added, the channel's noise at ff_85C_1v90 (the noise row less the bench
detector's leakage share in quadrature) fell from 71.5 e- to 63.6, 58.6 and
53.2 e-. The output time constant at ss_n40C_1v70 rose from 0.77 us to 1.45
and 2.17 us with 2 and 4 pF, and the settle bench there read 37.8 e- and
74.8 e- against the 10 e- limit. Settle cannot be lengthened to cover it,
because the photocharge of the Settle cycles comes before the clamp opens
and takes part of the CSC's range. At tint = 4 three Settle cycles already
add three quarters of full scale, and full_scale_short read 44,055 e- at ss,
so four cycles would leave about 38,500 e- and five about 34,300 e-, under
the 36,000 e- of the row. The load on its own can therefore grow only as far
as the settle residue at ss allows, about 0.3 pF, which read 9.6 e-.

## 36 Load degeneration doubled

XRD at twice its length (0.34 V across it), with the bias generator's copies
XRDB and XRDR doubled and XRG shortened to 386 um to bring the gain back
near 40, read 65.1 e- at ff_85C_1v90, 41.9 e- at ss_n40C_1v70 and 53.0 e- at
tt_27C_1v80 for the channel on the schematic. The settle bench at ss read
22.1 e- (limit 10 e-), the ramp bench's swing at ff fell to 0.639 V against
the goal of 0.66 V, and the ramp at tint = 4 reached the end of its fit
window at ss and ff before 1% INL. The change was dropped.

## 37 More current in M1

The load bias copy in cuna_bias (XMP1, XMP2) was widened 1.4 times, with RS
shortened 1.3 times and XRD 1.4 times, so that gm1 RS and the drop across
XRD would hold. M1's current rose by only 17% (23.7 to about 28 uA at
ff_85C_1v90), since vrst is set by the replica, and the channel read
77.0 e- at ff against 71.5 e- before, because the shorter XRD raised the
load's current noise more than M1's gm rose. More gm at M1's present
density needs a wider M1, and the gate would add to the 740 fF node, in
which noise in electrons scales. The change was dropped.

## 38 Lower source degeneration, with the output load

With the output time constant held, the white shares follow the
input-referred density 4kT (gamma/gm1 + RS + Gload/Gm^2). Halving RS, with XRG
shortened to hold the gain and 0.9 pF on the output to bring the time
constant back, read 63.7 e- at ff_85C_1v90 on the schematic, but the ratio
error at tint = 4 at ss_n40C_1v70 rose to 2.25% (limit 2%), since the gain
then climbs along the swing. RS at 25 um read 64.6 e- and 1.85%. RS at
30 um (about 0.4/gm1), XRG at 350 um and a 16 x 16 um MIM load (0.52 pF),
with the replica's RS and XRG copies changed alike, were kept. Extracted,
at commit f4d0d71, the channel reads 67.8 e- at ff and 55.4 e- at tt, the
settle bench 6.6 e- at ss and the ratio error at tint = 4 1.25% at ss. A
0.65 pF load read 66.8 e- at ff but left the settle residue at 8.9 e-,
within 11% of its limit.

The channel stays above 45 e- at ff. At a fixed output time constant, M1's
own thermal and flicker shares come to 42.5 e- at ff (37.5 and 20.4 e-),
which leaves 15 e- in quadrature for XRD (31.5 e-), RS (21.8 e-), M3 and the
CDS OTA together.

## 39 Flicker of the CDS OTA

The CDS OTA's devices came to 26.0 e- at ff_85C_1v90 in the noise row
(extracted, commit 3a6a4f9), mostly flicker of the pair (nfet 8/0.5) and the
sinks (2/1). A larger pair and sinks alone (28/2 and 4/2) cut the flicker
from 19.8 to 8.9 e- on the schematic, but the white part rose from 13.2 to
15.5 e-, because the pair's gate capacitance raises the noise gain at high
frequency, and ota_pm fell to 73.3 deg. A 20 uA tail with the 0.5 pF load
read 12.9 e- with ota_pm at 63.0 deg, under the 66 deg goal, and 1.5 and 2 pF
loads gave 12.3 and 11.9 e-, since half of the white noise lay above 3 MHz.
The kept OTA has a 25 uA tail, a weak-inversion pair at 56/1 drawn as four
ABBA groups with end dummies, fold sources at 16.5/2, sinks at 6/3 and a
4 pF MIM load, which closes the loop near 6 MHz. Its share reads 9.6 e- at
ff, 7.5 e- at tt and 5.9 e- at ss (extracted), and it costs 27 uW at
tt_27C_1v80.

## 40 Row select of the source-follower reference

The source-follower reference lane first had an NMOS row select. At the
follower's 1.3 V output at ff_85C_1v90 the switch sat near saturation and
acted as a second follower, so the lane's gain fell to 0.43. A transmission
gate, as in the column buffer, brings it to 0.82 to 0.84 at every corner.

## 41 Device generators under micron units

The first hold and buffer scripts set `units microns` before they called
the kit's device generators. The generators then drew the wrong geometry,
with hundreds of DRC errors and every port shorted in LVS. Each device is
now generated first, and the units are set afterwards, with every device's
extent read from its own cell.

## 42 Metal-2 spacing in the hold switch

At the hold switch's 0.42 um finger width, the gate via on its pad came
0.115 um from the stripe via in metal 2, under the 0.14 um rule. The gate
vias now sit 0.06 um lower on their pads.

## 43 Held node beside the hold's input

In the first hold layout the in and out stripes both rose to tracks above
the device row, and the metal-3 risers coupled 0.70 fF from in to out. The
hold_droop bench read 91.3 uV at ff_85C_1v90 against its 100 uV limit
(extracted), with 0.9 uV on the schematic. The in stripes now drop to the
lower channel, which brings the coupling to 0.31 fF and the droop to
39.5 uV (`signoff run signoff/cuna_hold.toml`, extracted, at commit 3bd1894).

## 44 Frame parameters in a control block

ngspice cannot read a netlist `.param` inside a `.control` measure and has
no `sum()`. The hold_droop bench first lost its two measurement times this
way. It now reads them from a PWL marker source built from the frame
parameters, and buf_gain counts points with `mean()*length()`.

## 45 Clamp stripes of the CDS stage side by side

After the CDS switches were moved beside the array's exit and vss shields
were put between sum and fb, the clamp switch's sum and fb contacts still
rose side by side for about 20 um. The fb-sum coupling read 48.95 fF
against 44.5 fF for one unit alone, and cds_gain 1.9921 to 1.9933
(extracted). The clamp's sum contacts now drop to the lower channel, and
the shield under the array is 0.5 um wide, which gives 46.94 fF and
1.9946 to 1.9953.

## 46 Read droop over 31 cycles

The first read_droop bench read the column from the end of slot 1 to the
end of slot 32, which spans 31 cycles rather than the whole Read. It now
reads the CDS output from just before Read to its end, with full scale
taken at the same node in the same run.

## 47 Split mirror copies in the bias generator

The first bias layout split the reference mirrors into parallel halves for
a common-centroid placement. In the extracted block the beta multiplier's
current fell by a fifth, vcasp fell by 29 and 17 mV and vbcas by 34 mV,
because a narrower finger shifts the threshold against the copies that stay
whole (XMG1 against XMG2, XMN0 against XMN3, XMG4 against XMN3C, and the
XMP0 family). Every copy now keeps its schematic finger in one sequence
about its reference between dummies, and only pairs whose halves share no
gate with a whole device are split (the error amplifier's pair and mirror
and the follower's pair). The extracted operating point then matched the
schematic within 1 mV. A true common-centroid mirror needs unit-sized
copies in the schematic, which was not done.

## 48 Wire on the replica output

The first bias placement spread the replica output x over four rows, with
its trunk at the far edge, which put 102 fF on x. With the replica's poly
load of about 700 kohm, that wire sets the loop's second pole, and
replica_pm fell to 84.4 deg at ss_n40C_1v70 and 74.4 deg at ff_85C_1v90
(extracted), against 104.4 and 93.1 deg on the schematic. Every device on
x now sits in two neighbouring rows with the whole error amplifier in one
row and the loop's trunks nearest the rows, which leaves 30 fF on x and
replica_pm at 99.96 and 87.95 deg.

## 49 fast beside the filtered cascode line

In the bias layout the track of fast ran beside that of vcasp_line
(8.3 fF). When fast fell at the end of Start-up it left the first frame's
held cascode bias 1.3 mV low, against 0.07 mV on the schematic. fast and
fast_n now run on the top tracks behind a supply track, which brings the
coupling to 1.4 fF and the lag to 0.17 mV.

## 50 Wells and MIM spacing in the bias layout

Merged well rectangles stopped 0.005 um short of the generator's rounded
wells (nwell.2a), tracks came too close to the MIM bottom plates (capm.2b
and capm.11), and one well strip crossed the NMOS of a mixed row and
shorted vcasp to vdd in LVS. The wells now overlap by one grid step, the
first track starts 2 um above each row, and every device ends a well strip.

## 51 Buffer fingers in the column bench

The column buffer's follower was first drawn as 36 fingers of 5 um. The
extracted netlist holds each drawn finger as a device of its own, so every
lane gained 39 devices over the schematic's single nf=36 instance, and the
32-lane column bench at ss_n40C_1v70 had not finished after its 40-minute
limit (`make column-corners` at commit 01acdec, beside other runs), where
the same bench with the buffer on its schematic took 30 minutes. The
follower is now 10 fingers of 18 um, with the same width, length and gate
area, which leaves 18 devices in the extracted buffer against 44.
buf_gain moved from 0.837 to 0.844 at ff_85C_1v90 (extracted).

## 52 Fault patch left behind a redraw

When the buffer's follower was redrawn as 10 fingers, the planted finger
fault tests/faults/buf_follower_finger_on_src.patch still carried the old
finger width in its context. It applied only with fuzz, which sign-off
accepted in .ci/run at commit cb00516, where the fault was caught, but `git
apply --check` refused it. The patch is now made against the current
script, and every patch under tests/faults was checked with `git apply
--check`.

## 53 Held C1 plate in a late read slot

With the column's 32-cycle Read at tint = 4, the detector current that goes
on through Hold and Read carried the CSC output to 1.69 V by the end of Read
at ff_85C_1v90. The low-threshold PMOS half of the open CDS input switch
(1/0.35) then had its source within 0.2 V of its gate at vdd and charged the
held C1 plate. A full-scale lane read 2.8% more signal in the last slot than
in the first, the last slot's ratio error was 2.69% against the 2% limit,
and read_droop at tint = 4 was 2.76% against 0.1% (late_read and read_droop
benches, `signoff sim` at ff_85C_1v90 at commit f5275ff, every block
extracted). read_droop had run at tint = 20 alone, where the full-scale
current is a fifth as large, and no bench read a lane late at tint = 4.

rst is now asserted through Read as well as Reset, so the CSC output rests
at its reset level (0.69 V at ff_85C_1v90) while the switch is open. Hold is
left without rst, so rst never changes on the edge at which shs falls. With
that change alone the last slot read within 0.01% of the first, but a pixel
at 100 times full scale at tint = 4, whose C1 plate is held near vdd, read
0.76 V in the first slot and 0.59 V in the last at ff_85C_1v90, against 0.78
and 0.79 V before, because the PMOS half now had the plate near vdd on one
side and the reset level on the other. A DC run of that device at
ff_85C_1v90 with its source at 1.78 V and its drain at 0.69 V gave 22 nA at
1/0.35, 2.6 nA at 1/0.5 and 0.26 nA at 0.5/0.7, and the 0.35 um length is
the main cause. The PMOS half is now 1.4/0.5 and the NMOS half 2/0.35, equal
gate areas again, which leaves the switch's peak resistance at
ss_n40C_1v70 at 16.7 kohm against 15.9 kohm. The bright lane then read 0.78
V in the first slot and 0.71 V in the last. The first redraw at that size
failed DRC (metal 3 spacing, met3.2), because the 0.5 um PMOS no longer fell
under the pitch at which single fingers step their stripes apart, and its
in riser fell beside its gate riser; the layout script now also steps a
single finger with a stripe that falls to the gate channel. These bright-frame figures come
from a scratch copy of the late_read bench with frames at 20 and 100 times
full scale, at ff_85C_1v90, with every block extracted.

After both changes, at ff_85C_1v90 and ss_n40C_1v70 (`signoff sim`, every
block extracted), late_slot_ratio is 0.92% and 0.91% and the last slot reads
within 0.006% of the first, short_tint_ratio at ss_n40C_1v70 fell from
1.17% to 0.91% and settle_residue there is 6.9 e-. The CSC's step to its
reset level at the start of Read moves the held CDS output by about 0.3 mV
through the stage's extracted in-to-a coupling, within the first slot, and
the read_droop figure now consists mostly of that step (0.071% at tint = 4
and 0.048% at tint = 20 at ff_85C_1v90).

A repair without rst through Read was also tried, with the PMOS half at 1/1
and the NMOS half at 3/0.35. The PMOS half then passed 15 pA with its
source at 1.70 V and its drain at 1.2 V, against 1.58 nA at 1/0.35, and
every row held at the three corners, but the switch's peak resistance at
ss_n40C_1v70 rose to 42 kohm, and the ratio error at tint = 4 at the
crossing ss_n40C_1v70_rc_low rose from 2.98% to 4.57% (short bench of the
crossings configuration at commit 492edd8). It was withdrawn. The 32-lane
column bench did not finish within 60 minutes at tt_27C_1v80 with either
circuit, once beside three other runs and once in .ci/run at 492edd8.

## 54 Planted faults after reset through Read

The .ci/run of the landing system on commit ebb8766 failed on two planted
faults, after 114 minutes.

follower_left_out, the bias generator's hold line follower left out, was no
longer caught by dip_recovery. Since note 53, Read samples the vcasp holds as
well as Reset, so the filtered line alone refills them within two frames. With
the fault, the first frame after the dip reads 8.37 mV off at ss_n40C_1v70 and
the next 0.41 mV (`signoff sim` of the dip bench with the fault patch applied),
one frame beyond the 1 mV tolerance, where the row allows one. The fault stays
in the configuration and is listed in signoff/pending; the follower stays in
the bias generator, because with it the first frame reads within 1 mV.

short_load, the CSC load at 0.15 um, gave model_csc_gain no value at
ss_n40C_1v70. The faulted channel's noise run stopped with a time step too
small at 1 us, and the model bench then exited with an error, where it should
have reported the CSC gain that its ramp run had already measured. The model
bench now reports the ramp run's CSC gain when a later run fails, and the
rows of its other figures fail as not measured; with the fault the gain at
ss_n40C_1v70 is 2.2e-5.

The 32-lane column bench ran for more than 60 minutes at tt_27C_1v80, both on
this circuit and on the circuit of commit cb00516 (`signoff sim`, side by
side), where the configuration had recorded 36 minutes at cb00516. About
6.5 minutes of it were ngspice's set-up before the transient, during which
the process grew to 3.3 GB and spent most of its time in string comparisons
(perf, on a copy of the deck stopped at 1 us).
The configuration's [spice] init now selects ngspice's HSPICE-compatible
reading (ngbehavior=hsa), in which the model bench already ran; the column
then sets up in 18 s. The short, settle and late_read benches gave the same
figures to every printed digit in both readings (short_tint_ratio 0.90587%
and settle_residue 6.9456 e- at ss_n40C_1v70, late_slot_ratio 0.71553% at
tt_27C_1v80).

.ci/run at commit efc6317 then passed in 106 minutes. The column bench still
ran for about 60 minutes, and the faults for 29, most of it the dip bench at
three corners for follower_left_out, so ci_duration stays in signoff/pending.

## 55 Landing run one minute short of the hard limit

The .ci/run of the landing system on commit 96b6989 failed after 7,132 s,
with make's exit code 2 from `make signoff`, 68 s short of the 120-minute hard
limit. The part of its output on record held the logs of cuna_hold and
cuna_reset, both SIGNOFF PASS, then make's error and signoff/pending, so it
did not show which configuration failed or on what. The commits after efc6317,
whose .ci/run had passed here in 106 minutes, changed documents, the reasons
in signoff/pending, one comment of the configuration and the handler of the
model bench's noise run.

In the run at efc6317 the channel's configuration set the pace. Its 32-lane
column bench could start only after 15 minutes of earlier rows and then ran
for 60, and the faults only began after it, taking 29 minutes, 28.5 of them
for follower_left_out, whose dip bench ran at three corners two at a time.

The column's three rows now have a configuration of their own,
signoff/cuna_column.toml, which `make signoff` runs on one core beside the
channel's from the start. The dip bench's step limit went from 20 ns to
100 ns. `signoff sim` of the dip bench at ss_n40C_1v70, alone, then took
8 minutes against 15.4 at 20 ns, every read moved by 25 uV at most, and the
rows were the same (first_error 0.371 mV against 0.374 mV). `make signoff`
now ends with each configuration's failing checks and items and its verdict
line, so that the end of the CI output names what failed.

.ci/run at commit 3b05d92 then passed in 58 minutes. The column bench ran for
56 minutes from the second minute, and the channel's configuration finished
after 43, its rows taking 24 minutes and its faults 19, with
follower_left_out's dip bench at 8 to 11 minutes a corner. ci_duration stays in
signoff/pending against the 30 minutes aimed at.
