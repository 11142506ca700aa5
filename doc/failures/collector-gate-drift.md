# Wake-up after a sleep of milliseconds

Every wake-up row started either from the power-down operating point or after a sleep of 0.5 or 3 us. A duty-cycled burst sleeps for milliseconds. After pd had been high for 10 ms from an awake start, wake-up at ss, 1.62 V, 70 C and 0.3 V control took 20.11 us against the 20 us row (wake_long bench on c41b207, every block extracted), where the wake bench from the power-down operating point gives 19.59 us (wake_ss_hot row, `make signoff` on 212b400).

Cause: in power-down nothing drives the squarers' collector gates io1g1 and io1g2, nor vc, the tails or fb1, and they only leak towards the power-down operating point, where io1g1 and io1g2 sit near vss. At the end of the 10 ms sleep io1g1 and io1g2 sat at 0.94 and 0.96 V, against 1.05 and 1.00 V awake (the same deck with these nodes saved). A wake-up from there misses the collectors' surge of tens of uA that charges the feedback gates at once in a wake-up from vss, and the table below shows that this start alone costs the 0.57 us. In a copy of that run's deck, 1/0.5 nfet switches on pdh were added to the macro's nets, one net after another:

| Held at vss in power-down | Wake-up after 10 ms, us |
|---|---|
| nothing | 20.11 |
| io1g1 and io1g2 | 19.54 |
| io1g1, io1g2 and fb1 | 19.54 |
| io1g1, io1g2, fb1 and vc | 19.48 |

The collector gates carry the whole loss. Holding fb1 as well gains nothing, and vc 0.05 us more, for a fourth net to route from the ladder.

Fix: two 2/0.5 nfet switches on pdh hold io1g1 and io1g2 at vss in power-down. They sit in the window block, last in the macro's netlist, so that every other block keeps its mismatch draw (failure note window-redraw), and they take io1g1 under 50 mV 0.3 us after pd rises at ss, 1.62 V, 70 C. Every sleep now ends where a sleep of seconds does for these gates. Wake-up after 10 ms is 19.53 us at ss, 1.62 V, 70 C (wake_sleep_10ms row) and 19.06 us at ss, 1.98 V, 70 C, 15.29, 17.81 and 16.57 us at tt, ss_cold and ff_hot, and 16.06 us at ff, 1.62 V, 70 C (wake_long bench, one `signoff sim` at each point, every block extracted, on the tree of the fix). From the power-down operating point the wake row gives 15.25, 17.73 and 16.54 us at tt, ss_cold and ff_hot (15.45, 17.78 and 16.37 before), and the wake-up peak 1.87, 1.02 and 1.87 dB (1.14, 0.49 and 1.85 before) against its 3 dB (`make signoff` on b703058 and 212b400).

Over 8 mismatch samples at ss, 1.62 V, 70 C, wake-up after 10 ms is 19.10 to 19.92 us, each within 0.05 us of the same sample's wake-up from the power-down operating point (wake_long with 8 samples and wake_low with 30, one `signoff sim` each on the tree of the fix). From the power-down operating point 2 of those 30 samples take longer than 20 us (20.05 and 20.13 us, samples 14 and 20, not among the 8 run after 10 ms); no row runs samples at this crossing, and the case stands in the pending list.

The presets give the pairs a path from vdd to vss while their inputs float at the start of a sleep: vc stays near its level, and vr1 and vr2 fall slowly as their followers pull them down. The pd_current row, read 50 to 60 us after pd rises at 0.9 V control, went from 18.1 to 62.2 nA at ss_cold (20.2 to 18.4 nA at tt, 24.6 to 17.9 nA at ff_hot), against its 200 nA; run on to 2 ms at ss_cold the supply draws 26 nA at 100 us, 6.7 nA at 300 us and 1.7 nA at 1 ms (`make signoff` on 212b400 and b703058, and the pd deck of b703058 run longer).
