# Servo sense devices in strong inversion

With the four tail-sense pfets in strong inversion their currents added up, so the servo read the sum of the four tails rather than the lowest and ran into its limit at ss_cold.

Fix: the sense devices (pfet_01v8_lvt 1/2 on a 0.35 uA tail) run in weak inversion, where the lowest tail takes nearly all the current.
