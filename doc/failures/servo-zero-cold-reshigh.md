# Servo and clamp margins at ff, 1.62 V, 0 C with high resistors

At ff, 1.62 V, 0 C with res and cap high, a crossing that `make crossings` did not hold, the input-level servo has 40.7 deg of phase margin at 0.3 V control and 29.3 deg with the low-end clamp holding at 0.15 V, against 45 deg (servo and clamp benches, `signoff sim` on 4fb0b08, every block extracted). The same point with res and cap low has 64.1 and 53.2 deg. The loop settles, and the clamp's 20 nA load step passes its final value no more than once.

Cause: above the zero of XRzero and XCservo (230 kohm and 3 pF, near 230 kHz at tt) the loop's gain stops falling: it is the sense pair's gm times the zero resistor times the followers' gain. At this crossing that shelf stands about 5 dB above unity from 200 to 700 kHz at 0.3 V control, so the loop crosses over at 1.1 MHz (1.5 MHz with the clamp holding), among the poles of the follower outputs (vc near 1.1 MHz) and of sout, where the phase falls by about 14 deg for each dB of gain. High resistors lift the shelf by about 1 dB against low ones, and the cold lifts the sense pair's gm (ac of the servo bench's deck at 0.3 V, with the node voltages of the voltage-injection copy against sin).

A lower shelf needs a smaller zero resistor. The other end of the range, ss, 1.62 V, 70 C with low resistors at 0.9 V control, is a low-gain loop crossing near 46 kHz with the followers near their floor current and their poles close; it had 45.9 deg and needs a lower crossover, so a larger capacitor or less sense-tail current. Both slow the servo's start at wake-up, where sense_out slews from vss onto the capacitor on the tail's current, and at ss, 1.62 V, 70 C that start sets the last microseconds of the wake-up.

Runs on copies of the extracted decks of 4fb0b08 with the devices edited in place (servo bench at every crossing and corner, control at 0, 0.15, 0.3, 0.6 and 0.9 V; wake bench at 0.3 V; the wake_low deck of CI's ss_cold sample 26 with the ladder edited the same way). Sizes are against 230 kohm, 3 pF and a 2/8 sense tail:

| Zero resistor, capacitor, sense tail | Least margin at this crossing, deg | ss, 1.62 V, 70 C, res low, deg | Wake-up at ss, 1.62 V, 70 C, us | ss_cold sample 26, late overshoot, dB |
|---|---|---|---|---|
| as on 4fb0b08 | 29.3 | 45.9 | 19.52 | 0.498 |
| 0.75 times | 55.4 | 44.0 | not run | not run |
| 0.67 and 1.5 times | 71.1 | 56.6 | 20.74 | not run |
| 0.8 and 1.1 times | 50.1 | 47.6 | 19.80 | 0.492 |
| 0.6 and 1.35 times, 3/8 | 57.6 | 46.2 | 19.57 | 0.502 |
| 0.6 and 1.4 times, 3/8 | 57.9 | 47.4 | 19.63 | 0.498 |
| 0.6 and 1.5 times, 3/8 | 58.5 | 49.7 | 19.79 | 0.491 |
| 0.6 and 1.45 times, 2.75/8 | 63.3 | 50.1 | 19.89 | 0.489 |
| 0.6 and 1.35 times, 2.5/8 | 68.3 | 49.2 | 19.92 | 0.491 |
| 0.6 and 1.35 times, 2/8 | not run | not run | not run | 0.406 |

The last column is the largest excursion of the output over its operating point between 18 and 25 us after pd falls, against the wake row's 0.5 dB band: sample 26 at ss_cold overshoots late, and the sample is out of the band for 2.6 us more once it crosses it. The tail's current lifts that overshoot, and the capacitor and zero resistor lower it.

Three attempts, recorded:

1. Zero resistor 0.8 times, capacitor 1.1 times, drawn (the capacitor grown upward, so no other device moves): 62.8 and 50.0 deg at this crossing (`signoff sim`, every block extracted), but wake-up at ss, 1.62 V, 70 C takes 19.80 us, and 6 of 30 mismatch samples there take longer than 20 us (worst 20.45 us), against 2 of 30 (20.13 us) that the pending row wake_samples_ss_hot lists (wake_low with 30 samples).
2. Zero resistor 0.6 times (142 kohm), capacitor 1.35 times (4.1 pF), sense tail 3/8, drawn, 0237d50: 67.4 and 57.2 deg at this crossing, at least 46.6 deg (servo) and 78.2 deg (clamp) at the other ten crossings, 3 of 30 samples at ss, 1.62 V, 70 C over 20 us (worst 20.20 us). CI on a fresh clone fails the met row wake_samples: ss_cold sample 26 wakes in 20.38 us, against 17.80 us before, because its late overshoot reaches 0.502 dB.
3. The same with less tail or more capacitor (the rows from 0.6 and 1.4 times down in the table): every size whose wake-up was run and that keeps sample 26 inside the band slows the wake-up at ss, 1.62 V, 70 C to 19.63 to 19.92 us (the 2/8 tail's wake-up was not run), and the one nearest, 1.4 times with the 3/8 tail, keeps sample 26 only 0.002 dB inside the band, as 4fb0b08 does.

A larger drive (24/0.5) wins the wake-up back at ss, 1.62 V, 70 C but costs 0.9 us at ff_hot and a 24 um row, and any device that moves in the drawing makes Magic list the ladder's devices in another order, which gives them other mismatch draws (failure note window-redraw); the resistor lengths and the capacitor grown upward are the changes that keep the order (extracted netlists compared device by device).

Fix: none. The ladder stays as on 4fb0b08, and the crossing stays in `make crossings` and in the pending list with its figures. The margin comes back with a servo whose start at wake-up does not hang on its compensation, or with the wake-up at ss, 1.62 V, 70 C and the late overshoot at ss_cold both given room first.
