# Bias diodes drawn in fingers of another width bin

The first drawing of the bias block split the nbias diode (8/8) and the pbias diode and its copy into two 4/8 fingers each. LVS merged the fingers and matched, but the span at tt fell from 22.31 to 18.98 dB and the cover at 0.3 V from 1.13 to -2.56 dB (sweep_range bench at tt, extracted core and bias, schematics of the ladder and the combiner, uncommitted tree).

Cause: the extraction keeps each finger as a device of its own, and SKY130's models are binned by width, so two 4/8 devices carry another current at the same gate voltage than one 8/8 device. The core's tail units are 8/8 devices that copy the nbias diode, so the tails, and with them IB' of both squarers, moved, and at the low end of the range 1% of IB' moves Iout by about 0.65 dB.

Fix: the bias block's mirror devices are drawn whole, each of the unit it copies or is copied by (8/8 for the nbias and pbias diodes and the pbias copy, 4/8 for the pcas sink). The span at tt is 22.31 dB again, as on the schematic (same bench, same tree). The other block scripts draw every copied device as its schematic's unit; the combiner's output pfet, which copies nothing, is drawn as four 3 um fingers.
