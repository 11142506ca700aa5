# Presets and targeted boosts for the wake-up

Before the wake-up window was chosen, four other levers were tried on the chain that the design review's table shows (wake bench, both control levels, every block extracted but the one changed, uncommitted trees on a7483d1; the design before them took 20.92 us at ss, 1.62 V, 70 C and 19.36 us at ff_hot):

| Lever | ss, 1.62 V, 70 C, us | ff_hot, us |
|---|---|---|
| shunt gate preset in the window: a 2/2 lvt diode behind a 4/0.5 switch and a window-gated sink on the shunt gate (ladder) | 15.2 to 19.4 | 15.7 to 18.8 |
| servo preset: a diode replica of the servo's drive on sense_out in the window (ladder) | | 20.1 to 20.6 |
| nbias or pcas alone run faster in the window (bias) | 21.6 to 22.3 | 15.3 to 18.0 |
| servo capacitor 2 pF, the servo's sense tail doubled, or the limiter's sink tripled (ladder) | | 20.1 to 20.75 |
| copy feed and copy units of the string regulator doubled (ladder) | 27 | |

Cause: each preset hands over to its loop with an error of up to 50 mV, which the slow loop (the regulator crosses over near 60 kHz) then removes over microseconds, so the result depends on the window's length and differs from corner to corner. A single line run faster only moves the wait to the next step of the chain, and at ss and 70 C it loads the slower lines while they start. The doubled copy feed cut the regulator's phase margin from 64.6 to 48.8 deg and made the string ring.

Fix: none of these was kept. The window runs the whole bias, from the reference's own diode, faster at once (failure note wake-window-length).
