# Cascode bias of the Io1 collectors

On the bias block's own bench, with the first collector units (pfet_01v8 6/4 under a 24/1 cascode), a pcas diode of pfet_01v8 1/8 fed with half a reference unit left the collector unit 0.02 V short of saturation at Io1 = 8 uA at ss_cold.

Fix: the pcas diode is 1/12, which held the collector's inner node 0.25 to 0.33 V below vdd for Io1 of 1 to 4 uA, with every collector and copy device saturated from 0.3 to 8 uA at the three corners on that bench. The collector units have since changed (pfet_01v8_lvt 18/12, same W/L) and that block bench was not repeated. On the whole converter the headroom run at ss_cold and vctrl = 0.9 V finds 89 mV of margin on the least saturated device.
