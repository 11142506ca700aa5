# Wake-up kick capacitors on the bias lines

With the scale reference, nbias waits for pbias, and pbias for the threshold diode, so wake-up at ff_hot rose from 14.6 to 19.7 us, where the bias current is also about 13% lower than before (wake bench, extracted core). We tried two MIM capacitors that kick the bias lines towards their working levels when pd falls: 1 pF from pdh to pbias and 1.5 pF from pdl to nbias. Wake-up came to 17.6 us at ff_hot and 17.4 us at ss_cold.

The no-reference row then failed: 2.9 uA at ff_hot and 127 nA at tt, 50 to 60 us after pd fell with ibias open. The kicked lines have nothing to return them but their own diodes, which discharge them only through weak inversion, and the charge keeps the core, the ladder and the combiner running. A kick is current that does not come from the reference input.

Fix: the capacitors were taken out. Wake-up at ff_hot stays at 19.7 us, within the 20 us row, and this thin margin is listed in the design review.
