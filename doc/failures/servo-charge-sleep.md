# Wake-up after a sleep under 1 us

After the collector gate presets (b703058), a sleep of 0.5 us at ss, 1.98 V, 0 C woke in 24.68 us at 0.3 V control, against 20 us, and in 13.25 us at 0.9 V (wake_sleep_0p5_ss_high_supply row, `signoff sim` of wake_sleep on 8a77672, every block extracted). No row ran a short sleep with slow transistors at the high supply: wake_sleep ran at tt, ss_cold and ff_hot only.

Cause: two charges that a short sleep leaves, and their timing against the collectors' surge. The runs below are copies of that run's deck with nodes saved, at 0.3 V control, pd rising at 2 us and falling at 2.5 us.

- The input-level servo's 3 pF capacitor, from sense_out to servo_zero in the ladder, empties only through its 230 kohm zero resistor. The ladder holds sense_out at vss in power-down, so after 0.5 us servo_zero still sat below vss, and once pd fell sense_out stood at 0.21 V at 2.6 us. With the capacitor emptied it stood at 0.00 V.
- The presets hold io1g1 and io1g2 at vss, and through them the pairs drain their tails while vc and vr1, vr2 float up. At pd's fall the tails sat at 0.06 to 0.23 V, against 0.27 to 0.48 V without the presets. So the servo's sense saw every tail far below its reference.

Together they let the servo drive the followers' sources fully on about 2.5 us after pd fell (the servo node at 0.76 V at 5.0 us). That was before pcas released the collectors, between 5.0 and 5.5 us. The collectors' surge then took fb1 and fb2 to 1.0 to 1.15 V. Fed by the servo, the followers took vc, vr1 and vr2 to 1.7 to 1.8 V. The limiter held the control follower, so vc could fall only at the limiter's small excess: from 1.82 V at 6.5 us it came back to its working 1.03 V at about 25 us. After a long sleep the capacitor is empty. The servo then drives about 1.5 us later, after the surge, and vc peaks at 1.30 V (the same deck from the power-down operating point).

The same deck with the extracted netlist edited, 0.3 V control, a 0.5 us sleep, the output's settling only:

| Change | Wake-up, us |
|---|---|
| none | 24.68 |
| presets taken out | 15.97 |
| fb1 also held at vss in power-down | 23.23 |
| the limiter's extra sink four times larger, 0.5 uA | 15.96 |
| the servo capacitor emptied in power-down (a switch in the ladder's netlist) | 16.02 |

The larger extra sink mends only the slow return of vc, not the early drive. It also draws whenever the limiter holds the control follower, and below the clamp tap the clamp must then supply it (not run). Taking the presets out would bring back the 10 ms case that they mend (failure note collector-gate-drift).

Fix: a 1/0.5 nfet switch on pdh in the window block holds servo_zero at vss in power-down. The ladder's drive_off already holds sense_out there, so the capacitor empties in tens of ns, and every sleep starts the servo empty, as a long one does. servo_zero is a port of the ladder, and an estimated 20 fF of wire goes to the window. The window stays last in the macro's netlist, so the other blocks keep their mismatch draw. The extracted ladder lists the same devices in the same order as before.

After the fix, `signoff sim` of wake_sleep at ss_cold and vdd = 1.98 on the tree of the fix gives 16.02 us at 0.3 V and 13.58 us at 0.9 V after the 0.5 us sleep. Copies of that run's deck, with other sleeps and control levels and the output's settling only, gave these times at 0.3 V control: 15.89, 16.02, 16.10, 16.19, 16.29, 16.34, 16.54, 16.69 and 16.86 us after sleeps of 0.3, 0.5, 0.7, 1, 1.5, 2, 5, 10 and 30 us, and 17.31 us from the power-down operating point. At 0.45 V they gave 16.85 and 17.01 us after 0.5 and 1 us and 18.12 us from the power-down operating point, at 0.6 V 13.06 and 13.22 us after 0.5 and 1 us and 14.44 us from there, at 0.75 V 13.19 us after 0.5 us, and at 0.9 V 13.58 us after 0.5 us and 13.40 us from there. Copies of the wake_sleep decks that `make sleeps` left on d690506, at three hot crossings, gave (output's settling only, us):

| Crossing | Control | 0.3 us | 1 us | 10 us | 100 us | 1 ms | from power-down |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 70 C | 0.3 V | 17.26 | 17.82 | 18.60 | 19.05 | 19.33 | 19.52 |
| ss, 1.98 V, 70 C | 0.3 V | 16.94 | 17.44 | 18.20 | 18.65 | | 19.04 |
| ff, 1.62 V, 70 C | 0.3 V | 16.87 | 16.89 | 16.59 | 16.35 | | 16.03 |

At ss, 1.62 V, 70 C they also gave 18.07, 18.38 and 18.84 us after 2, 5 and 30 us at 0.3 V; at 0.45 V 14.14, 14.47 and 14.98 us after 0.5, 3 and 100 us and 18.34 us from the power-down operating point; at 0.6 V 14.45 and 14.83 us after 0.5 and 3 us; and at 0.9 V 13.73 us after 0.3 us. At ss, 1.98 V, 70 C, 0.45 V: 13.87 us after 0.5 us and 18.40 us from there. At ff, 1.62 V, 70 C, 0.45 V: 16.28 us after 0.5 us and 15.91 us from there. The 10 ms sleep at ss, 1.62 V, 70 C is the wake_sleep_10ms row, 19.53 us. The datasheet's wake-up section gives the wake_sleep bench at the twelve crossings (`make sleeps`).
