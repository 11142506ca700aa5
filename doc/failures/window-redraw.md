# The wake-up window redrew every mismatch sample

The first wake-up window was drawn inside the bias block. CI on a fresh clone of 593c8c9 then failed span_samples: 19.92 dB at ff_hot sample 8 against the 20 dB row, and deviation_samples missed on 4 of 90 samples instead of 8 (worst 2.31 dB at ss_cold sample 21). The nominal span stayed at 22.31, 22.38 and 22.00 dB at tt, ss_cold and ff_hot, as the window is off in steady state.

Cause: ngspice draws each device's mismatch from the fixed seed's sequence in the order of the flattened netlist, and the bias is the first block of the macro's netlist. Its 25 new devices moved every later device to other numbers, so the 30 samples at each corner were other parts. span_samples keeps about two sigma at ff_hot (design review of the plan, row 46), so a new draw misses it about half of the time.

Fix: the window is a block of its own (cells/window.spice, layout/window.py), placed last in the macro's netlist, with the reference diode's node threshold as a port of the bias. The bias block is drawn as before, to the polygon, and the other blocks keep the draw on which the sampled rows were judged, so a comparison before and after the window holds the same parts. The window's own devices take the numbers after all others.
