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
