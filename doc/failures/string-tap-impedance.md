# Clamp margin lost when the string's top lost its low impedance

With the string regulator's capacitor moved from tap2 to vdd (failure note string-supply-path), the clamp's phase margin fell from 72.0 to 28.6 deg at tt and from 93.9 to 35.6 deg at ff_hot (clamp bench, extracted core, ladder schematic, uncommitted tree with 2 pF to vdd). The servo's margin at ff_hot and 0.3 V control fell from 70.9 to 60.2 deg.

Cause: with the Miller capacitor, the shunt was a diode above the regulator's bandwidth, and it held tap2 at about 50 kohm. With the capacitor to vdd, the shunt is a current source there, and tap2 sees the string's 700 kohm. The servo drives all four followers' sources from sin, and the tap followers' 4/8 gates couple those sources back into tap1 and tap2; through the string this reaches the servo tap and the clamp tap inside the clamp's loop.

Fix: 1 pF from tap2 to vss, which holds the string's top to ground above the regulator's bandwidth and keeps the supply out as well. It is a second pole of the regulator, near 230 kHz, so the capacitor to vdd went from 2 to 3 pF to keep the regulator's margin; the trials are in the table of string-supply-path. Margins at the three corners (signoff sim on fdcd452): clamp 66.5, 79.4 and 83.3 deg, regulator 64.5, 61.4 and 68.1 deg, servo 57.8, 71.7 and 70.3 deg at tt, ss_cold and ff_hot.
