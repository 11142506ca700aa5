# Curve shape drifting with temperature

With the taps tracking the replica of the pair unit, the fitted curve Imin (1 + ((v - Vp)/Vn)^2) still moved more over the corners than the voltage scale s: Vn was 0.156, 0.179 and 0.214 V at ss_cold, tt and ff_hot, a ratio of 1.37 against 1.15 for the taps (scratch sweeps and a least-squares fit, schematic). Deviation reached 2.04 dB at ss_cold while the span at ff_hot was 19.5 dB. Because Vn^2 = IB'/c - 2 d^2, a 1% error between the tap separation d and the squarers' own sqrt(IB'/c) becomes about 4% in Vn.

Fix: the replica diode runs at 0.125 uA instead of 0.5 uA, which raises the replica's rise from 27 to 70 C from 8.8% to 10.7%, closer to the squarers' 11.7%. Copy units, copy current and a 2 uA replica were tried and moved it by under 1%. The pair unit is 2/26 instead of 2/22.5, so that IB'/c, and with it the square-law edge, is large enough for the taps at 16 and 19 units. The replica feed width is trimmed so the span at ff_hot and the deviation at ss_cold share what margin is left. The residual 1% at ff_hot is why its span stays near 20.4 dB.
