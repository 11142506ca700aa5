# Wake-up window against the reference's start-up

The wake-up window runs the whole bias at three times its current from the moment pd falls until its timer trips (bias block, section "Wake-up window"). The first window, 1.5 pF on a timer fed by 1/8 of a pbias unit and tripped by an inverter of two 1/1 devices, brought wake-up at ss, 1.62 V, 70 C from 20.90 to 18.73 us and at ff_hot from 19.67 to 17.50 us (wake bench, every block extracted, uncommitted tree on a7483d1), but broke two things.

Cause, first: at three times the current pbias sits lower, and when the window closes it must return to its operating point, so the reference's start-up (pbias within 1 mV) counts the window and the return. It came to 5.53 and 6.05 us at ss, 70 C, 1.62 and 1.98 V (startup bench, same tree), against its 5 us row. Every longer window gains wake-up and loses start-up:

| Window (bias) | Wake-up at ss, 70 C, 1.62 / 1.98 V, us | Start-up at ss, 70 C, 1.62 / 1.98 V, us |
|---|---|---|
| 1.0 pF, half-supply inverter (bias schematic) | 19.49 / 18.90 | 3.99 / 4.64 |
| 1.15 pF, the same (bias schematic) | 19.23 / 18.59 | 4.21 / 4.93 |
| 1.3 pF, the same (bias schematic) | 18.91 / 18.05 | 4.79 / 5.20 |
| 1.0 pF, the same (extracted) | 19.37 / 18.75 | 4.33 / 5.08 |
| 1.5 pF, the same (extracted) | 18.73 / 17.88 | 5.53 / 6.05 |
| 0.6 pF, skewed inverter, 1/16 feed (extracted) | 19.54 / 19.08 | 4.16 / 4.79 |
| 0.7 pF, the same (extracted) | 19.26 / 18.77 | 4.78 / 5.05 |
| 0.8 pF, the same (extracted) | 18.97 / 18.47 | 5.05 / 5.32 |

Each line is one `signoff sim` of the wake and startup benches on an uncommitted tree; "bias schematic" lines have every other block extracted. The drawn bias adds about 0.4 us to the start-up at 1.98 V.

Cause, second: after a short sleep the collector gates keep their working level, so the output is released at once, while the bias still runs at three times its current. After pd high for 0.5 us the output at 0.9 V passed 5 uA by 5.41 dB at tt and 4.22 dB at ss_cold with the 1.5 pF window (wake_sleep bench, same tree), against 0.09 dB at tt before the window (a7483d1). With 1.0 pF it was 2.12, 0.32 and 3.22 dB at tt, ss_cold and ff_hot.

Fix: a short window and an inverter that trips near the nfet threshold (pull-down 4/0.5, pull-up 1/4), so the window is about as long at 1.98 V as at 1.62 V (it closes 2.80 and 2.87 us after pd falls at tt and 70 C, 3.17 and 3.27 us at ss and 70 C, 2.50 and 2.55 us at ff and 70 C, at 1.62 and 1.98 V; a probe of the window on the bias schematic, uncommitted tree), with 0.6 pF fed by 1/16 of a pbias unit. Start-up keeps 0.21 us of margin at ss, 1.98 V, 70 C and wake-up 0.46 us at ss, 1.62 V, 70 C: the window gains about 1.4 us there, not the 5 us that a 16 us target needed. Drawn as a block of its own beside the bias (failure note window-redraw), with 10 fF of estimated wire on threshold, it gives 4.77 and 19.59 us there.

A window that keeps pbias, nbias and pcas at their working levels, with switched diode units beside each diode in the same ratio as the extra current, was tried too (bias schematic, uncommitted tree): pbias settled only at 8.3 to 19.2 us and wake-up took 19.7 to 24.0 us at ss, 70 C, since the switched units' own drops leave each line off its level until the window closes.
