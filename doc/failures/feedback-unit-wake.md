# Wake-up slowed by the feedback gates

Once the feedback diode, its sinks and the combiner's Io2 sink were written as 2/16 units, wake-up at ss_cold took 22.5 us against 20 us (wake bench, schematic). The fb2 gate carries 61 units, about 2000 um^2 of gate, and was charged by Io1/4 from one collector unit.

Fix: two collector units now feed Io1/2 into a ten-unit diode. The sinks stay at 18 units a tail (m = 0.9) and the combiner's Io2 sink at 20 units, so the gate area a unit of current must charge halves. Wake-up at ss_cold is 15.5 us on the extracted core. Units of 1/8 instead of 2/16 gave 14.8 us on the schematic, but mid-range sigma rose to 0.45 dB.
