# Output level too high with lvt pairs

The lvt pair unit at 2/22.5 has about 9% more K than the regular one, and since Imin = c Vn^2 the whole curve moved up: Iout at 0.3 V was 0.518 uA at tt, so function_typical missed by 0.3 dB (scratch sweep, schematic).

Fix: the pair unit is 2/26 (two 2/13 in series). c falls by 13%, the level by the same, and IB'/c rises to about 0.15 V^2, which also moves the square-law edge out. Iout at 0.3 V is 0.446 uA at tt.
