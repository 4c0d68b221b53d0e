# CUNA operating point

## 1 CSC and bias

The CSC is sized for a gain near 40 with its input device in moderate
inversion. The gain is set by the poly load and the source degeneration of
M1 rather than by the output resistance of the NMOS load, so it stays within
30 to 46 over the corners. The figures below are from the schematic, at the
reset operating point (reset switch on, clamp enabled), from a plain ngspice
operating-point and AC run of `cuna_channel` at each corner with a 2 uA
reference.

| Figure                       | tt_27C_1v80 | ss_n40C_1v70 | ff_85C_1v90 |
|------------------------------|-------------|--------------|-------------|
| vrst (V)                     | 1.122       | 0.821        | 1.402       |
| CSC output after reset (V)   | 0.601       | 0.551        | 0.650       |
| M1 drain d1 (V)              | 1.585       | 1.532        | 1.643       |
| vcasp (V)                    | 0.840       | 0.624        | 1.048       |
| vbn (V)                      | 0.711       | 0.753        | 0.676       |
| vcm (V)                      | 1.197       | 1.091        | 1.300       |
| CSC gain at 1 kHz (V/V)      | 40.2        | 31.6         | 45.6        |

The replica loop holds its copy of the CSC output within 1 mV of the
reference tap at every corner, so the channel's output after reset differs
from 0.6 V only by the corner movement of the reference string and by
mismatch.

## 2 Design targets against the reached values

The plan's targets and the values reached are compared below. Values marked
frame come from `signoff sim signoff/cuna.toml frame --corner tt_27C_1v80`
on the schematic.

| Figure                         | Target          | Reached                          |
|--------------------------------|-----------------|----------------------------------|
| Gain A                         | 40, 30 hot      | 40.2 tt, 45.6 ff_85C, 31.6 ss    |
| CSC bias current               | 30 uA           | 30 uA load plus 2 uA poly load   |
| Reset output level Vcsc0       | 0.5 V           | 0.6 V                            |
| Miller gain                    | at most 2.5     | under 1 (csc bench)              |
| Frame ratio error at 2I        | under 2%        | 0.26% (frame, tt)                |
| Node capacitance               | near 0.95 pF    | 0.76 pF (noise bench ramp, tt)   |

Vcsc0 was raised from 0.5 to 0.6 V because the spread of the reset output
level over mismatch reached the knee of the load at 0.35 V in one of eight
samples.
