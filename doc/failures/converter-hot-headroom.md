# Converter folding at 1.62 V and 70 C

At ss, 1.62 V and 70 C the output folded inside the control range: 12.2 dB of span and a least slope of -42.9 dB/V (schematic, scratch sweep on commit c274679). At vctrl = 0.3 V the servo lifts the common mode highest, and vr2 stood at 1.563 V, 57 mV under vdd. The vr2 follower's current source went into triode, vr2 stopped following tap2, and vr2 - vr1 shrank from 0.259 V to 0.196 V. The headroom bench had looked only at vctrl = 0.9 V.

Fix: the pair units are nfet_01v8_lvt, which takes about 0.13 V off the pairs' common mode (vr2 1.456 V at the same point). The headroom bench now runs at both ends of the control range and gates at ss_cold, at ss 1.62 V 70 C and at ff 1.62 V 70 C. The same crossing now gives 17.7 dB of span with a least slope of 5.2 dB/V on the extracted core.

A servo set level two units lower and follower sources of twice the width gave another 60 mV, but the wider sources doubled the capacitance on the servo output and its phase margin fell to 37 deg at tt. Both were taken back.
