# Io2 sink below its diode's voltage

The combiner first pulled its Io2 sinks straight from iout. At vctrl = 0.3 V the bench load holds iout at 0.50 to 0.54 V while fb2 sits at 0.60 to 0.67 V, and the sinks' output conductance of about 5% per volt then took about 1% off Io2. At 0.3 V control that is about 0.9 dB of output.

Fix: the PMOS copy and the cascoded sinks meet at an inner node that reaches iout through a common-gate pfet_01v8 12/1 in its own well. The sinks' cascode gate is made from a stack running on Io2/16 taken from fb2, so the sink drain follows fb2 over the whole control range. A fixed cascode bias had left it 30 to 90 mV away, a 0.5% error. The combiner bench now shows copy errors under 0.07% at every corner and at both supply ends.
