# Wake-up against the collector area

The collector units, their copies and the combiner's 2x copy carry most of the output's mismatch at 0.3 V. At 30/20 (2.8 times the 18/12 area, same W/L) the groups bench gave 0.91 dB against 1.13 dB at 0.3 V, but the wake bench gave 21.2, 21.0 and 23.3 us at ss_cold, tt and ff_hot, and the wake-up peak at ff_hot reached 3.3 dB (extracted core of a layout with LU.3 faults, not committed). The io1g1 gate line then carries about 50 pF, and at 0.3 V the output is within 0.5 dB only once each Io1 is within about 0.6%, which takes several of the loop's time constants.

A 24 um wide strip also broke Magic's LU.3 rule (P-diffusion more than 15 um from an n-tap) in the middle of the collector row.

Fix: 24/16 units drawn as two 12/16 fingers on a shared drain, in a square array of four rows (schematic units are the two fingers too). Wake-up is 14.3, 15.9 and 14.9 us at tt, ss_cold and ff_hot (extracted core, commit 031307a).
