# Servo railed at ss_cold and high control

With lvt pair units, at ss_cold and vctrl = 0.9 V the followers reach their floor current while the lowest tail is still above the servo's set level. The servo rails, sense_out falls to vss and the mirror load XMload runs in triode: -38.5 mV of Vds - Vdsat (headroom bench, extracted core). A lower floor current or a set level one unit higher did not bring the servo back into regulation.

Fix: an nfet_01v8 follower on nbias (XMfloor_clamp) holds sense_out about 0.1 V up. In regulation sense_out is higher and the follower is off, and in the railed state it keeps the mirror load saturated and lets the servo leave the rail sooner. The least margin at ss_cold is now 11.6 mV, in squarer 1's small device at 0.9 V.
