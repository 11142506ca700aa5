# Io1 collector with regular-Vt units

The first squarer collected Io1 in four pfet_01v8 6/4 units under a 24/1 cascode. The threshold of that device is about 1.04 V at L = 4 (gmid_pfet_01v8_tt), so io1g sat 1.10 V below vdd at tt and 1.16 V below at ss_cold instead of the 0.65 V the headroom budget assumed. The small pair devices drain into io1g, so they left saturation beyond |Vin| of about 0.3 V.

Seen on the sqrange bench (schematic): the square-law residual over |Vin| <= 0.42 V was 5.3% at tt and 4.8% at ss_cold, the fitted c fell to 6.8 uA/V^2 at ss_cold, and the two squarers together gave only 17.8 dB of span at tt.

Fix: the collector units, the Io1/4 copy and the combiner's 2x copy are pfet_01v8_lvt (now 18/12, see the note on mirror mismatch). The cascodes stay regular pfet_01v8. With the lvt units (still 6/4 then) the residual fell to 1.0% at tt and 1.5% at ss_cold, and the two squarers gave 22.7 dB of span at tt with the taps held at their nominal voltages.
