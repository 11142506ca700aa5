# Wake-up at ss_cold on the drawn ladder

With the ladder drawn and extracted, wake-up at 0.3 V control took 20.16 us at ss_cold against the 20 us limit, 19.39 us at ff_hot and 17.24 us at tt (wake bench, every block extracted, uncommitted tree). With the ladder's schematic in the same run it was 18.61 us at ss_cold.

Cause: once the reference has started, the shunt's gate slews down from vdd on the copy's current, about 0.1 V/us on its 3 pF, and the string only starts once the shunt conducts, about 9 us after pd falls at ss_cold (node voltages of the wake-up at ss_cold, same tree). The string then overshoots (tap2 45 mV over its final value), and the regulator, whose loop crosses over near 57 kHz, settles it over about 6 us. The output at 0.3 V follows vr2 at about 0.16 dB/mV, so it undershoots to -5 dB and enters the 0.5 dB band late. The drawn ladder's 3.4 pF of wiring slows every step a little. No single net carries it, so no one wire could be shortened:

| Extraction of the ladder (wake bench, uncommitted trees) | ss_cold us | ff_hot us | tt us |
|---|---|---|---|
| schematic, no wiring | 18.61 | | |
| as drawn | 20.15 | 19.39 | 17.24 |
| every wiring capacitor halved | 19.43 | | |
| without the shunt gate's wiring | 22.07 | | |
| without the servo's (sense_out, servo_zero, sout, sin and the sense pair) | 20.04 | | |
| without the string's taps and units | 19.86 | | |
| without the replica's (replica_gate, replica_copy, return_gate) | 19.91 | | |
| without the followers' outputs, the limiter and the clamp | 20.06 | | |

The compensation capacitors move the ringing rather than remove it, and no size held both corners:

| Shunt capacitor | Capacitor on tap2 | ss_cold us | ff_hot us |
|---|---|---|---|
| 3 pF | 1 pF (as drawn) | 20.15 | 19.39 |
| 2 pF | 1 pF | 19.31 | 20.07 |
| 2.5 pF | 1 pF | 21.72 | 19.85 |
| 3.5 pF | 1 pF | 22.09 | 18.79 |
| 3 pF | 0.75 pF | 19.66 | 19.32 |

Fix: a start kick, an lvt nfet from the shunt's gate to tap2 with its gate on the replica diode. While the string is down it pulls the shunt's gate down beside the copy, and once tap2 has risen it is off (Vgs of -0.03, -0.11 and -0.20 V at ss_cold, tt and ff_hot in operation). Its size was chosen from these runs (first four with the device added to the extracted netlist, the last three drawn):

| Kick W/L | ss_cold us | ff_hot us | tt us |
|---|---|---|---|
| 2/2 | 19.28 | 19.60 | 13.88 |
| 2/4 | 19.39 | 19.55 | 15.92 |
| 4/1 | 19.00 | 19.66 | 14.05 |
| 4/2 | 19.07 | 19.63 | 13.97 |
| 4/2, drawn | 19.16 | 19.61 | 13.99 |
| 2/4, drawn | 19.48 | 19.53 | 16.08 |
| 1/4, drawn | 19.70 | 19.47 | 16.55 |

With the 4/2 kick and the shunt gate's spine moved beside vdd (failure note string-gate-coupling), wake-up is 19.11, 19.67 and 13.95 us at ss_cold, ff_hot and tt. The kick leaks in power-down, where its gate and source are both at vss and its drain at vdd: power-down current rose from 13.9 to 19.9 nA at tt and from 16.9 to 24.3 nA at ff_hot (pd bench). An earlier kick of the same kind did not help on the ladder's schematic (failure note string-supply-path), where the string started sooner.

At ff_hot the last to settle is the squarers' current feedback (fb1 moves by 5 mV between 16 and 24 us), which the kick does not reach, so ff_hot keeps a margin of 0.33 us.
