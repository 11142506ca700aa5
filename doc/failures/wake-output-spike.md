# Output spike at wake-up

On every wake-up iout passed 54 to 88 uA for about 1 us, 2.8 us after pd fell, at both control levels and every corner (wake bench, extracted core, commit 206acc3). That is 18.4 to 24.9 dB over the larger of the final value and 5 uA.

The collector gates io1g1 and io1g2 sit near vss in power-down, because nothing holds them once the cascodes are off. When pcas comes down, the collectors start fully on and charge io1g1 with tens of uA, and the combiner's eight copy units pass the same density straight to iout. The squarers need that surge, because it also charges the feedback diodes on fb1 and fb2 in about a microsecond.

Holding io1g1 near its working level in power-down does not serve. A wake run at tt with io1g1 held 0.55 V below vdd by an ideal source through a switch (extracted core) had no spike, but fb1 was then charged by Io1/2 alone, and iout sat near zero from 10 to 14 us and took 15.3 us to settle against 11.3 us without the hold. A holding device would also need a defined current in power-down, where no reference is left.

Fix: the squarers keep their surge and the combiner holds its output shut through it. The gate of the folded output device XMo is a node of its own (out_gate), pulled to vdd in power-down. A detector on io1g1 (a pfet_01v8_lvt 2/12, about a ninth of a collector unit) holds it at vdd while the collectors run far above their working density, and two nbias sinks then ramp it down on a 1 pF MIM capacitor. The output opens 2 to 3 us after io1g1 is up. Without the capacitor the gate fell in 0.5 us, and the sum node's charge and the disturbed pcas reached iout as a 10 uA step at tt.

On commit 04b60f7 the wake bench (extracted core) gives these figures.

| Corner | Peak over max(final, 5 uA) at 0.3 V | at 0.9 V | Wake-up |
|---|---|---|---|
| tt | -6.72 dB | 0.82 dB | 11.66 us (11.32 before) |
| ss_cold | -1.04 dB | 0.28 dB | 16.07 us (15.92 before) |
| ff_hot | -6.38 dB | 0.43 dB | 10.22 us (9.71 before) |

What is left at 0.9 V is the servo's overshoot of vc, while fb2 is still low. The detector adds about 0.1 uA in operation and holds out_gate 8 to 21 mV above vss, which lifts the sum node by as much.

The collector units of the squarer and the combiner were also resized by a factor of two in gate area, at a fixed and at a halved or doubled W/L, and the wake bench's deck was run on the schematic core at ss_cold and ff_hot. The collector surge stays off iout in every case. With and without the release at twice the gate area (ff_hot, 0.3 V), wake-up of iout grew from 15.5 to 16.7 us. With units at half the gate area and the same W/L, the servo's excursion at 0.9 V alone reaches 3.1 dB at ss_cold and 3.7 dB at ff_hot, with or without the release, so a resize of that kind must be checked against the wake_peak row.
