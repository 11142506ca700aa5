# Servo margin at the hot low-supply crossing with low resistors

The first run of the crossings with the scale reference (`make crossings`, extracted core, schematic of the other blocks) gave the input-level servo 42.8 deg of phase margin at vctrl = 0.9 V at ss, 1.62 V, 70 C with res and cap low. There the followers run near their floor current, the crossover falls to about 50 kHz, and the low sheet resistance moves the zero of XRzero and the 3 pF servo capacitor up, away from the crossover. The same point with res high had 53.5 deg.

Fix: XRzero from 160 to 240 um of res_high_po_0p35 (servo bench at the crossings and the three corners). The least margin over all of them is then 45.8 deg, at the same crossing, and 50.8 deg at ff, 1.98 V, 70 C with res high, where a larger resistor lifts the crossover at 0.3 V control: 260 um gave 39.9 deg there and 280 um 30.7 deg. Wake-up at ff_hot moved from 19.71 to 19.76 us and the clamp's margin from 95 to 67 deg at tt.
