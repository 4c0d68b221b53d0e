# CUNA operating point

## 1 CSC and bias

The CSC input device M1 (low-threshold PMOS, 70/1) runs at about 30 uA with a
2.3 kohm source degeneration. Its drain d1 is held 0.30 V below vdd by the
cascode M2, whose gate bias copies M2's current density under a fixed poly
drop. The load M3 (low-threshold NMOS, 60/1) has a 6.7 kohm source
degeneration and is diode-connected onto its 3 pF hold while rst is high, so
it sinks exactly what M1 carries and sets the CSC output after reset by its
own gate-source voltage. The replica loop in cuna_bias sets vrst so that the
replica copy of M1 carries the load current, and so sets the CSC current.
The poly load XRG sets the gain with the load's degenerated output resistance.

The figures below are node voltages at the reset operating point, from the
noise bench's DC operating point of commit c532a44, with cuna_reset, cuna_csc
and cuna_cds extracted. The gains and time constants are from
`signoff sim signoff/cuna.toml csc` and an AC run of the same deck in the
integrating state (reset, clamp and hold switches open, biases held).

| Figure                              | tt_27C_1v80 | ss_n40C_1v70 | ff_85C_1v90 |
|-------------------------------------|-------------|--------------|-------------|
| vrst (V)                            | 1.146       | 0.849        | 1.426       |
| CSC output after reset (V)          | 0.742       | 0.819        | 0.668       |
| Load source s3 (V)                  | 0.202       | 0.216        | 0.184       |
| M1 drain d1 (V)                     | 1.530       | 1.435        | 1.633       |
| M1 source s1 (V)                    | 1.729       | 1.624        | 1.835       |
| vcasp (V)                           | 0.910       | 0.618        | 1.193       |
| vcm (V)                             | 1.180       | 1.115        | 1.246       |
| CSC gain at the reset point (V/V)   | 52.0        | 61.1         | 43.2        |
| Lowest gain over the swing (V/V)    | 51.1        | 53.7         | 43.2        |
| Miller gain, worst over the swing   | 1.42        | 2.88         | 1.07        |
| CSC output time constant (us)       | 0.67        | 0.82         | 0.52        |

The time constants are from the schematic. Reset and Settle together last 7
us, which is at least 8 time constants, and Settle alone is 3.6 time
constants at ss_n40C_1v70.

## 2 Noise shares

Each device's weighted share of the read noise is written by the noise
bench's post step into noise_shares.txt. The five largest at each corner are
listed below, from `signoff sim signoff/cuna.toml noise --schematic` at commit
c532a44, because the extracted netlist renumbers the devices and splits M1
into its fingers. The extracted totals of the same commit are 54.0 e- (tt),
40.5 e- (ss) and 84.3 e- (ff).

| Rank | tt_27C_1v80, 53.7 e-  | ss_n40C_1v70, 40.2 e- | ff_85C_1v90, 84.0 e-   |
|------|-----------------------|-----------------------|------------------------|
| 1    | M1 32.7 (1/f 18.4)    | M1 24.7 (1/f 16.1)    | detector leakage 47.8  |
| 2    | XRD 26.9              | XRD 19.2              | M1 41.9 (1/f 20.1)     |
| 3    | XRS 21.4              | XRS 17.7              | XRD 36.2               |
| 4    | M3 15.7 (1/f 4.7)     | detector leakage 10.1 | XRS 25.4               |
| 5    | detector leakage 12.0 | M3 9.7 (1/f 3.5)      | M3 24.0 (1/f 6.1)      |

Figures are in e- rms at the integration node. The detector leakage is the
shot noise of the bench's leakage diode, which is part of the detector model
and is counted in the row. At 85 C it is the largest single share.
