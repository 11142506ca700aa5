# Slow ladder after wake-up

Three things held the shifted levels away from their final value after pd fell:

- The flipped follower of the replica rang and crept with a 0.2 pF Miller capacitor, and its five-device feed stacks settled slowly. It now has 0.5 pF, shorter stacks and a matched mirror that returns the copy current.
- The limiter gate (4.8 pF, charged by tens of nA) and limiters on vr1 and vr2 held those levels high for over 10 us after the servo's wake-up overshoot. The limiter units are now small, the tap followers drain straight to vss, and the control follower gets 0.1 uA of extra sink.
- In power-down the shunt's leakage floated the string up. A pull-down now holds the string top at vss.

The wake bench at ss_cold went from 25.3 us to 19.0 us. The extra sink (XMlimit_extra) sits in triode at ss_cold and 0.9 V control, which the headroom run reports, and that row stays open. Later the extra sink was hung below a diode on the follower's drain (XMlimit_extra_gate), so it draws only while the limiter holds the follower; the headroom run at ss_cold then read 29.7 mV, least on the limiter units at 0.3 V control.
