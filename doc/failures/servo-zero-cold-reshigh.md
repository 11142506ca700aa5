# Servo and clamp margins at ff, 1.62 V, 0 C with high resistors

At ff, 1.62 V, 0 C with res and cap high, a crossing that `make crossings` did not hold, the input-level servo had 40.7 deg of phase margin at 0.3 V control and 29.3 deg with the low-end clamp holding at 0.15 V, against 45 deg (servo and clamp benches, `signoff sim` on 4fb0b08, every block extracted). The same point with res and cap low had 64.1 and 53.2 deg.

Cause: above the zero of XRzero and XCservo (230 kohm and 3 pF, near 230 kHz at tt) the loop's gain stops falling: it is the sense pair's gm times the zero resistor times the followers' gain. At this crossing that shelf stood about 5 dB above unity from 200 to 700 kHz at 0.3 V control, so the loop crossed over at 1.1 MHz (1.5 MHz with the clamp holding), among the poles of the follower outputs (vc near 1.1 MHz) and of sout, where the phase falls by about 14 deg for each dB of gain. High resistors lift the shelf by about 1 dB against low ones, and the cold lifts the sense pair's gm (ac of the servo bench's deck at 0.3 V, with the node voltages of the voltage-injection copy against sin).

The margin moves as f_c/f_z, the ratio of the integrator's crossover to the zero, which is the shelf's height. A lower shelf costs wake-up at ss, 1.62 V, 70 C, where sense_out slews from vss onto the capacitor on the sense tail's current and the servo's start sets the last microseconds. The changes below were run on copies of the extracted decks of 4fb0b08 with the devices edited in place (servo bench at every crossing and corner, control at 0, 0.15, 0.3, 0.6 and 0.9 V; wake bench at 0.3 V):

| Zero resistor, capacitor, sense tail, drive | Least margin at this crossing, deg | ss, 1.62 V, 70 C, res low, deg | Wake-up at ss, 1.62 V, 70 C, us | Wake-up at ff_hot, us |
|---|---|---|---|---|
| as on 4fb0b08 | 29.3 | 45.9 | 19.52 | 16.54 |
| 0.75 times | 55.4 | 44.0 | not run | not run |
| 0.67 and 1.5 times | 71.1 | 56.6 | 20.74 | not run |
| 0.8 and 1.1 times | 50.1 | 47.6 | 19.80 | 15.92 |
| 0.6 and 1.3 times, tail 2.4/8, drive 24/0.5 | 54.9 | 50.8 | 19.56 | 17.44 |
| 0.6 and 1.35 times, tail 3/8 | 57.6 | 46.2 | 19.57 | 16.71 |

Zero resistor alone cannot hold both ends: the ss, 1.62 V, 70 C point at 0.9 V control is a low-gain loop crossing near 46 kHz, where the followers near their floor current put their poles close, and it needs a lower crossover, so the capacitor. The 0.8 and 1.1 times pair was built and drawn: its wake-up at ss, 1.62 V, 70 C was 19.80 us, and 6 of 30 mismatch samples there took longer than 20 us (worst 20.45 us), against 2 of 30 (20.13 us) before (wake_low with 30 samples, `signoff sim`), so it was left. The drive and tail pair needs a 24 um tall drive in a row of its own, 5011 um^2 more ladder, and costs 0.9 us at ff_hot; and once a device moves in the drawing, Magic lists the ladder's devices in another order, which gives them other mismatch draws (failure note window-redraw).

Fix: the zero resistor's ten units are 13.28 um (142 kohm at tt), the servo capacitor grows upward to 38.73 by 52.29 um (4.1 pF), and the sense tail is 3/8 in place of 2/8 (0.49 uA at tt, from the rise of active power), drawn upward from the old strip's lower edge. No other device moves, and the extracted ladder lists its devices in the same order as before (the netlists compared device by device), so every mismatch sample is the same part as before. The ladder grows by 2130 um^2, to 38610 um^2, all of it the taller capacitor.

After the fix (`signoff sim` on the fix's tree, every block extracted): at this crossing the servo has 67.4 deg (69.2 deg at 0.3 V) and the clamp 57.2 deg, with no ringing. Over the other ten crossings of `make crossings` the least servo margin is 46.6 deg (ss, 1.62 V, 70 C, res low, at 0.9 V control; 45.9 before) and the least clamp margin 78.2 deg (ff, 1.98 V, 0 C). Wake-up at ss, 1.62 V, 70 C is 19.59 us (19.52 before), and 3 of 30 samples there take longer than 20 us (20.04, 20.12 and 20.20 us, each sample 0.03 to 0.07 us slower than before). Active power at tt is 71.39 uW (71.14 before), against 72 uW.
