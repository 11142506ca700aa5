# String regulator running without a reference

With ibias open and pd low, the replica diode, its copy and the copy feed carried only leakage. Nothing held the shunt gate, which settled near 1 V, and the shunt drove the string: tap2 stood at 1.12 V at ss_cold, 1.59 V at tt and 1.80 V at ff_hot, and the macro drew 1433, 2218 and 2788 nA (noref bench, operating point).

Fix: the shunt's source runs through a switch gated by pbias (XMshunt_sw, pfet_01v8 4/0.5). Without a reference pbias sits within half a volt of vdd and the switch is off; with it the switch drops a few mV and the taps move by under 0.1 mV. The noref bench now reads 0.24 nA at tt, 0.13 nA at ss_cold and 1.9 nA at ff_hot, with tap2 under 0.4 mV.
