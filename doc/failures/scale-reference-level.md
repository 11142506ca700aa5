# Scale reference set a few percent low

The first scale reference used threshold diode units of 3/2 (two in series, two branches), the size that the scan gave the most margin. In the converter every corner and crossing then came out at a span of 23.0 to 23.7 dB and a deviation of 1.71 to 1.97 dB (sweep_range at the thirteen corners and crossings, extracted core, schematic of the other blocks). The spread over the crossings was gone, but all of them sat near the deviation limit: the pbias branch carried about 4% less than the scan had given. The scan held the pair unit's drain at vdd, while in the branch it sits on pbias, about 0.6 V at tt, where one unit carries 0.320 uA against 0.334 uA (one operating point at tt).

Fix: the diode units are 2.8/2, which raises V0 and the branch current by about 4%. The same sweeps then gave 22.0 to 22.6 dB of span and 1.50 to 1.81 dB of deviation at every corner and crossing.
