# Mid-range sigma from the Io1 mirrors

With the collector units at pfet_01v8_lvt 6/4 and the feedback devices at nfet_01v8 5/8 and 18/8, the mid bench gave a sigma of 0.73 dB over 30 fixed-seed samples at tt (schematic), against 0.4 dB. Replacing the ladder by ideal sources left it at 0.76 dB, so the ladder was not the cause.

Scaling one group at a time, with its W/L kept, showed where it came from (ideal ladder, 30 samples, tt):

| Change | Sigma (dB) |
|---|---|
| none | 0.76 |
| tail sinks 8/8 to 16/16 | 0.75 |
| feedback diode, sinks and combiner sinks at twice W and L | 0.70 |
| collector units and their copies 6/4 to 12/8 | 0.46 |
| collector units 18/12 | 0.38 |
| collector units 18/12 and feedback devices at twice W and L | 0.29 |

The lvt units run at a few hundred nA each in moderate inversion, so their threshold mismatch moves the 1:4 copy that sets m, and the 2:1 copy into the combiner, by a few percent.

Fix: collector units and copies are pfet_01v8_lvt 18/12, the feedback diode and the combiner's sinks nfet_01v8 10/16, and the feedback sinks 36/16. The mid bench on the whole converter then gave 0.32 dB, and 0.35 dB with the ladder as it stands at commit 0474a35.
