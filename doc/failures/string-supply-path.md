# Supply ripple through the string regulator's Miller capacitor

With ibias from a mirror on vdd, Iout at 0.3 V control moved by 77.8 dB/V of ripple on vdd near 126 kHz at tt, against 0.71 dB/V at 10 Hz (ripple bench of 1de8a43 on the circuits of 1b5cd8a, extracted core, schematic of the other blocks), and a 100 mV step of vdd moved it by +3.96 dB and then -9.16 dB (linestep bench, same circuits). The supply probe bench on the same circuits, at tt, ss_cold and ff_hot and at 0.3 and 0.9 V control, found, from 140 to 330 kHz, tap2 following vdd by 0.95 to 1.02 V/V and tap1 by 0.61 to 0.65 V/V at every corner and both control ends, with vr2 and vr1 passing it to the squarers (0.78 to 0.89 and 0.46 to 0.56 V/V at 0.3 V control), while vc moved by 0.02 to 0.30 V/V, coupled from vr1 and vr2 through the squarers' tails, and the bias lines by 0.08 V/V or less.

Cause: the string's top is fed by the regulator's shunt pfet from vdd, and its 0.5 pF Miller capacitor ran from the shunt's gate to tap2. Above the loop's bandwidth the capacitor ties gate to drain, so the shunt becomes a diode from vdd into the string, and tap2 follows the supply.

Fix: the compensation capacitor runs from the shunt's gate to vdd, so the shunt's Vsg holds against the ripple at every frequency and the shunt feeds the string as a current source; it is the loop's dominant pole. Its size was set by wake-up, which moved by up to 2 us with it (wake bench, extracted core, ladder schematics on the uncommitted tree):

| Capacitor to vdd | Capacitor on tap2 | Wake-up ss_cold us | Wake-up ff_hot us | Regulator margin tt deg | Clamp margin tt deg |
|---|---|---|---|---|---|
| 0.5 pF Miller to tap2 (before, make signoff on 5496ad6) | none | 18.08 | 19.75 | 77.5 | 72.0 |
| 1 pF | none | | 20.07 | | |
| 2 pF | none | 18.36 | 19.78 | 71.8 | 28.6 |
| 2 pF with a start kick | none | 18.39 | 19.89 | | |
| 3 pF | none | 20.53 | 19.26 | | |
| 3 pF with a start kick | none | 20.68 | | | |
| 4 pF | none | | 19.96 | | |
| 2 pF | 0.5 pF | | | 61.5 | 59.7 |
| 2 pF | 1 pF | | | 53.4 | 66.5 |
| 2 pF | 2 pF | | | 42.8 | 71.0 |
| 3 pF | 0.5 pF | | | 70.9 | 59.8 |
| 3 pF | 1 pF | 18.55 | 19.26 | 64.5 | 66.5 |
| 4 pF | 1 pF | 21.96 | 18.64 | 70.6 | 66.5 |
| 4 pF with a start kick | 1 pF | 20.88 | 18.90 | | |

The start kick was an lvt nfet from the shunt's gate to tap2 with its gate on the replica diode, on only while tap2 is low; it did not help, because the string is up well before the output settles. The 1 pF on tap2 is the second half of the fix, for the clamp (failure note string-tap-impedance).

Ripple now peaks at 5.4 to 7.7 dB/V at 10 MHz over the three corners and control levels (ripple bench on fdcd452), where the combiner's sum node sets it (failure note combiner-sum-coupling).
