# Servo and clamp margins at the resistor crossings

The first run of the crossings with the scale reference (`make crossings`, extracted core, schematic of the other blocks) gave the input-level servo 42.8 deg of phase margin at vctrl = 0.9 V at ss, 1.62 V, 70 C with res and cap low. There the followers run near their floor current, the crossover falls to about 50 kHz, and the low sheet resistance moves the zero of XRzero and the 3 pF servo capacitor up, away from the crossover. The same point with res high had 53.5 deg.

A larger XRzero brings the zero down, but the same zero sets the clamp's loop while it holds vc, and with res high it lifts that loop's crossover:

| XRzero length um | Least servo margin deg | Least clamp margin deg |
|---|---|---|
| 160 | 42.8 (ss, 1.62 V, 70 C, res low) | 80.9 (ss, 1.62 V, 0 C, res low) |
| 200 | 44.3 (same point) | 70.1 |
| 220 | 45.1 (same point) | 55.1 (ff, 1.98 V, 70 C, res high) |
| 230 | 45.4 (same point) | 48.7 (ff, 1.98 V, 70 C, res high) |
| 240 | 45.8 (same point) | 42.8 (ff, 1.98 V, 70 C, res high) |

Each row is the servo and clamp benches at the resistor crossings and the points next to them (signoff sim; the 160 and 240 rows are full `make crossings` runs). 260 and 280 um also took the servo's own margin at 0.3 V control and ff_hot with res high to 39.9 and 30.7 deg.

Fix: 230 um, where both loops keep 45 deg at every corner and crossing. The margins at the resistor crossings stay thin, because the zero is a resistor against a capacitor and moves with both corners.

The ladder's layout draws XRzero as ten units in series (XRzero0 to XRzero9), each 22.13 um, which with their nine extra contact ends have the resistance of the single 230 um resistor (229.8 kohm at tt, against 238.5 kohm for ten 23 um units; operating point of the three at tt, uncommitted tree).
