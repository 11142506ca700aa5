# Pair unit longer than the model bins

K1 = 18.9 uA/V^2 needs a pair unit of W/L = 2/22.5, and a single 2/20 unit gave c = 14.3 uA/V^2 instead of 12.9. The nfet_01v8 model bins end at L = 20.2 um, so a single 2/22.5 device has no model.

Fix: every pair unit is two nfet_01v8 2/11.25 devices in series, which behaves as one 2/22.5 device. The lower device of each stack runs in triode by design, and the saturation check leaves it out.
