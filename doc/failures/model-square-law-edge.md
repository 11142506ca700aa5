# Model missed the low end by a quarter of a dB

The first model took each squarer as a plain IB' + c Vin^2, fitted to that squarer's own currents on the ladder's levels over 0.3 to 0.9 V. Against the converter's sweep it was 0.265 dB low at vctrl = 0.3 V (model bench at tt on f4d83ad's circuits, extracted core). At 0.3 V squarer 2 sits at Vin = -0.39 V, and the output is the difference of 3.96 and 3.51 uA, so 8 nA of squarer error moves it by about 0.15 dB. Swept over its range with its lower tail held at its level in the converter, one squarer follows the square law within 0.2% of IB' up to about 0.33 V, and past it the curvature falls to about 0.6 c. The plain quadratic spread that bend over the whole fit.

Fix: each squarer's law has an edge past which its curvature falls to a fitted share of c. The edge and that share come from the range run, and IB' and c from the ladder's levels, weighted by the relative error that they cause in 2 Io1 - Io2. The largest error is now 0.11 dB at tt and ss_cold and 0.03 dB at ff_hot (make signoff on 17867ee).
