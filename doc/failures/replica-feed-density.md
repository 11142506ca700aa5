# Replica feed that lost its density

The first rebuild of the replica's feed, two 8.32/8 pbias units in series into four replica units, took the span at tt to 14.4 dB (sweep, extracted core). The replica tap fell from 0.181 to 0.127 V, because the single 1.04/8 feed it replaced carried 0.248 uA, twice its share of W/L, so four units needed about 1 uA and not 0.5 uA.

One 8/8 unit for the four replica units put the tap back at 0.182 V, but then the span at ff_hot fell from 20.21 to 19.86 dB and the deviation at ss_cold rose from 1.87 to 1.99 dB. The narrow feed's current moves with the kit's width corners, which the replica had been trimmed against.

Fix: the feed is made of the narrow device again, eight strings of two 1.15/8 in series, two strings a replica unit, with the width trimmed from the span at ff_hot and the deviation at ss_cold. In sweeps of the ladder at that stage (with the 18/12 collector units, not committed), widths of 1.12, 1.14, 1.16 and 1.18 um gave 19.95, 20.08, 20.25 and 20.42 dB at ff_hot against 1.87, 1.90, 1.93 and 1.97 dB at ss_cold, and 1.15 um is kept. With the final core it gives 20.16 dB and 1.92 dB (commit 031307a).
