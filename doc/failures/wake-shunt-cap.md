# Smaller shunt capacitor for the wake-up

At ss, 1.62 V, 70 C the string regulator's shunt gate slews down on its 3 pF after the reference starts, and the string and vr2 overshoot before the regulator settles them (wake-up chain, design review). We tried 2 pF in place of 3 pF (ladder schematic and drawing, uncommitted tree, bias schematic with a 1.15 pF wake-up window, every other block extracted).

Wake-up at 0.3 V moved only from 19.23 to 19.15 us at ss, 1.62 V, 70 C; at 0.9 V it came from 14.74 to 11.42 us, and the output's excursion at 0.3 V from 17.3 to 15.4 dB over its final value. The regulator kept 57.4 deg of margin there. The supply rejection row failed: 20.03 dB/V at tt and 0.3 V control near 126 kHz (ripple bench, limit 20), with a line step of 1.16 dB.

Cause: the capacitor to vdd is what holds the shunt's Vsg against ripple above the loop's crossover (failure note string-gate-coupling); two thirds of it lets more of the ripple through the wiring that pulls the gate back.

Fix: none; the capacitor stays at 3 pF. The output at 0.3 V, not the string, sets the last microseconds of wake-up there.
