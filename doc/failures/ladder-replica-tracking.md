# Taps against the pairs over corners

The first replica let the copy devices' current be set by the string resistor alone. The taps then moved 4 to 7% against the pairs' own voltage scale with the sheet resistance and temperature, which the curve cannot absorb.

Fix: the copy units run at a fixed 50 nA from pbias in a flipped follower, and a pfet_01v8_lvt shunt sets the string current, so the replica tap holds the difference of the two Vgs whatever the resistor does. On the ladder's own sweep the taps then tracked the squarer's scale to 1.007 at ss_cold and 0.984 at ff_hot (before the squarer's last change, not repeated since).
