# Wake-up after the larger mirror units

After the collector units grew to 18/12 for matching, the wake bench gave 23.6 us at tt and 27.1 us at ss_cold (schematic), against 20 us. Two things were slow.

- In power-down the combiner clamped io1g1 to vdd. Squarer 1's collector gate node carries 13 units of 216 um^2, about 20 pF, which the pairs' first microamp then had to pull down by about 0.6 V.
- The combiner's sink cascode bias runs on Io2/16. Its tracking stacks had been scaled with the sinks to 10/16 units, four times the gate area, and the cascode stayed off until about 19 us, so iout sat at 2 Io1 until then.

Fix: the io1g1 clamp is removed (the folded output already opens in power-down, and the pd bench shows no leakage reaching iout), and the tracking stacks are back at 5/8 units, four in series, which still take Io2/16 from the 10/16 feedback diode. The sign-off run of commit 0517a5d gave 16.8 us at tt and 14.0 us at ff_hot. At ss_cold it gave 25.3 us, because the ladder's shifted levels took about 20 us to settle there. The ladder's own fix for that is in the note on the ladder's wake-up.
