# Supply ripple through the shunt gate's wiring

On the drawn ladder, Iout's modulation by ripple on vdd at 0.3 V control rose to 12.9 dB/V near 100 kHz at tt, against 2.9 dB/V with the ladder's schematic, and to 15.5 dB/V once the start kick was drawn (ripple bench, every other block extracted, uncommitted trees). The line step rose from 0.19 to 1.03 dB. The supply probe read tap2 following vdd by 0.20 V/V and vr1 and vr2 by 0.36 to 0.37 V/V, against 0.05 and 0.07 V/V on the schematic.

Cause: the shunt's gate holds the shunt's Vsg against ripple only while it follows vdd, through its 3 pF to vdd (failure note string-supply-path). The drawing gave it 63 fF to quiet nets (vss, replica_gate, replica_copy, sense_out, tap2) against 3.16 pF to vdd, so about 2% of the ripple reaches the shunt's Vsg, and above the regulator's bandwidth tap2 takes the shunt's current ripple. With the shunt gate's wiring to every net but vdd removed from the extraction, the modulation fell to 2.98 dB/V at tt. The 77 fF from replica_copy's deep n-well pocket to vdd partly cancels it (17.0 dB/V without it).

Fix: the shunt gate's spine runs innermost, beside vdd's, so its tracks cross no other spine. The modulation is 13.2, 13.3 and 13.5 dB/V at tt, ss_cold and ff_hot, and the line step 0.88, 0.78 and 0.96 dB (same benches, same tree). The rest of its coupling is in the replica rows, where its track runs beside replica_copy's and under replica_gate's, and no layout that keeps the copy units in the replica's rows removes it.
