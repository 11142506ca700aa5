# Cascode bias of the Io1 collectors

A pcas diode of pfet_01v8 1/8 fed with half a reference unit left the collector unit 0.02 V short of saturation at Io1 = 8 uA at ss_cold.

Fix: the pcas diode is 1/12, which holds the collector's inner node 0.25 to 0.33 V below vdd for Io1 of 1 to 4 uA, with every collector and copy device saturated from 0.3 to 8 uA at the three corners (0.04 V to spare at 8 uA, ss_cold).
