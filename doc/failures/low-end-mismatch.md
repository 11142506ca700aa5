# Output mismatch at the low end

Under mismatch the output at 0.3 V spread with a sigma of 1.50 dB at tt (30 samples of a draw other than the project's seeds, extracted core, commit 206acc3), against 0.29 dB at 0.6 V, where the only mismatch row looked. The project's own 30 seeds gave 1.17 dB, and 2 of 30 samples missed the deviation limit (doc/yield.md on f8b5856).

At 0.3 V the output is 2 Io1 - Io2 with each current about five times Iout, so 1% in either current moves Iout by about 0.9 dB. The squarers' current feedback adds to this: an error in a collector unit moves every copy of Io1, including the one that sets m, so it reaches Iout 1.82 times (k + 1 over k + 1 - 2m). The groups bench (schematic, commit 4013435) gave 1.39 dB in all, led by squarer 2's Io1/2 copy (0.50 dB), squarer 1's collector (0.48 dB), the replica's 1.04/8 feed (0.43 dB) and the vr2 follower's sources (0.33 dB).

Fix, in the order the levers were taken:

- The replica's feed is eight strings of two narrow devices into four replica units, and the return mirror uses the 2/16 unit. The replica group fell from 0.53 to 0.24 dB.
- The whole Io1 goes into a twenty-unit feedback diode through a 1:1 copy, which also charges the fb gates twice as fast.
- The collector, its copies and the combiner's 2x copy are 384 um^2 a unit (two 12/16 fingers), the follower sources 72 um^2, and the string units are 0.69 um wide.

The groups bench then gives 1.05 dB at 0.3 V and 0.21 dB at 0.6 V (schematic, commit 031307a), and the mid row 0.18 dB. With the followers back at 4/8 (note follower-area-wake) the groups bench gives 1.07 dB at 0.3 V and 0.22 dB at 0.6 V (`make groups` on commit cb5f0f4, schematic), and the 30 samples of the extracted converter 1.00 and 0.19 dB (`make yield` on the same commit), with one of the 30 at tt missing the deviation limit. Each further step costs wake-up or servo margin, as the notes on the collector area and the follower area give. What is left is in doc/mismatch_groups.md.
