# Output folding back below the range when hot

With the clamp tap at 17 units, the output rose again below 0.3 V at the hot crossings: 2.39 dB at ss, 1.62 V, 70 C and 1.35 dB at ff, 1.62 V, 70 C (crossings run on 087931e, extracted core). The curve's minimum moves up with the voltage scale, to about 0.29 V at ss, 1.62 V, 70 C (model fitted there), while the clamp held vc at the image of about 0.24 V.

Fix: the clamp tap is at 20 units. The fold-back at ff, 1.62 V, 70 C is now 0 dB and at ss, 1.62 V, 70 C 0.64 dB (sweep at ss_cold and ff_hot with the rows' moved points). A higher tap closes the slow crossing too, but the clamp's weak-inversion onset then lifts the output at 0.3 V: 22 units gave 0.02 dB of fold-back and 20.00 dB of span at ff_hot, and 24 units gave 0 dB and 19.69 dB. At 20 units the span at ff_hot is 20.22 dB against 20.40 dB before.
