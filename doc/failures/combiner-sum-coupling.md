# Supply coupling into the combiner's sum node

Once the string regulator held the string against the supply (failure note string-supply-path), Iout's modulation by ripple on vdd still rose at 20 dB a decade above 1 MHz and reached 27.9 dB/V at 10 MHz and 0.3 V control at tt (ripple bench, extracted core, schematic of the other blocks, uncommitted tree), above the 20 dB/V row.

Cause: the modulation is a current of about 1.4 uA per volt at 10 MHz at 0.3 V and 1.9 uA per volt at 0.9 V, the current of about 22 to 30 fF driven by the supply. The collector cascodes' drains sit on the sum node with their n-well on vdd and their gates on pcas, which follows vdd, so their drain junctions and overlaps feed the supply's ripple into sum, and the output pfet, a common-gate stage, passes it to iout. No pfet on sum can avoid it, since whatever its well is tied to follows vdd.

Fix: 0.5 pF from sum to vss, so the ripple current divides between the capacitor and the output pfet's 1/gm, about 80 kohm at 0.3 V control, and the pole sits near 2 MHz there. The peak fell to 6.3 dB/V at tt, 7.7 dB/V at ss_cold and 5.4 dB/V at ff_hot (ripple bench on fdcd452). Wake-up at ff_hot moved by 0.06 us with it (19.72 against 19.78 us with 2 pF on the shunt, uncommitted tree).
