# Wake-up and servo margin against the follower area

Three of the mismatch steps tried in the ladder cost elsewhere (schematic ladder, extracted core).

- Followers at 8/16 (four times the 4/8 area) took wake-up at ss_cold from 14.8 to 19.8 us. After pd falls the servo overshoots and vc sits near 1.6 V, and only the limiter's extra sink of 0.1 uA takes it back down across the pair gates on vc. An extra sink of half an nbias unit brought wake-up back to 14.4 us, but the low-end clamp could then no longer hold vc and the output folded back by 0.16 dB at ss_cold.
- Followers at 6/12 with a quarter-unit extra sink held wake-up at 15.9 us, but the output folded back by 0.35 dB at ff, 1.62 V, 70 C and by 1.49 dB at ss, 1.62 V, 70 C (make signoff on 031307a), where the clamp is weakest. Every extra sink above 0.1 uA folds back there, and with the 0.1 uA sink the 6/12 followers took 19.7 us at ss_cold.
- Follower sources at 12/6 (four times the area, same W/L) pulled the pole at sout and sin down, and the servo's margin fell to 23.5 deg at tt and 0.6 V.

Fix: the followers and the extra sink stay as they were (4/8, 0.1 uA), the sources are 12/6, and the servo's capacitor is 3 pF with a 170 kohm res_high_po zero. The servo's worst margin is 54.0 deg (tt), wake-up is 13.9, 18.1 and 14.6 us at tt, ss_cold and ff_hot, and the fold-back at ff, 1.62 V, 70 C is 0 dB again.
