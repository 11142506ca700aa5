# Follower current sources at ss_cold

At ss_cold and low control the follower current sources ran out of headroom, the limiter engaged and the control follower went into triode.

Fix: the current sources are pfet_01v8 6/3 (W/L 4), two a branch, and the followers are pfet_01v8_lvt 4/8. The control follower's source keeps 111 mV of Vds - Vdsat at ss_cold with vctrl = 0.9 V on the ladder's own bench.
