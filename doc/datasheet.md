# legexpo datasheet

legexpo is a dB-linear current source for the gain stage of an AGC loop. A control voltage of 0.3 to 0.9 V sets an output current of 0.5 to 5 uA, 20 dB, sourced into the gate of an NMOS mirror. The curve is the quadratic Iout = Imin (1 + u^2) made by two Kimura squarers with local current feedback and a combiner, Iout = 2 Io1 - Io2, with the control mapped so that it approximates an exponential over the range.

Every figure on this page comes from `make signoff` on commit db7eb6b (both configurations), unless a line says otherwise. The core is drawn and simulated from its extraction (Magic, capacitance only); the bias, ladder and combiner blocks are simulated from their schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vctrl | input | control, 0.3 to 0.9 V, gate input only |
| ibias | input | 1 uA reference, sunk into an nfet diode, opened in power-down |
| pd | input | power-down, active high, CMOS level |
| iout | output | sourced into a diode-connected nfet_01v8 mirror input, compliance 0 to vdd - 0.35 V |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Control | 0.3 to 0.9 V, driven through 10 kohm in the benches |
| Reference | 1 uA from a PMOS mirror on vdd |

## Performance

The rows of the specification, with their limits and the figures at each corner, are in the results table of the README. The figures below come from the same run, extracted core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Iout at vctrl = 0.3 V (uA) | 0.446 | 0.496 | 0.442 |
| Iout at vctrl = 0.6 V (uA) | 2.10 | 2.50 | 1.67 |
| Iout at vctrl = 0.9 V (uA) | 5.75 | 6.59 | 4.63 |
| Squarer IB' (uA), sqrange bench, schematic | 1.72 | 1.70 | 1.73 |
| Squarer c (uA/V^2), sqrange bench, schematic | 11.6 | 13.0 | 9.6 |
| Square-law edge, residual past 2% (V), schematic | 0.445 | 0.430 | 0.480 |
| One squarer's supply at the full-scale input (uA), schematic | 12.4 | 12.8 | 11.7 |
| Servo DC loop gain at vctrl = 0.3 V | 78.4 | 65.4 | 29.5 |
| Wake-up to 0.5 dB (us) | 11.2 | 15.5 | 9.7 |

Active power at full scale is 62.6 uW at tt, which is 34.8 uA from 1.8 V with the 1 uA reference included. Mid-range sigma over 30 fixed-seed samples at tt is 0.286 dB.

## Transfer curve

![Iout against vctrl at the three corners, extracted core](curve.png)

The curve has its least slope at the low end, where the parabola bottoms out, and its largest deviation from a straight line in dB at the two ends of the range. Below 0.3 V the ladder clamps the shifted control, so the output flattens instead of rising back along the parabola. At the three corners it does not rise above its 0.3 V value anywhere below.

## Crossings

The sweep and each block's shortest bench were run once at seven crossings of the supply, temperature and resistor ranges (`make crossings`, doc/crossings.md, extracted core, commit 087931e, whose circuits equal db7eb6b's). Monotonic output and the saturation margin at 1.62 V and 70 C hold there and gate in CI. The hot crossings lose span (17.7 dB at ss, 1.62 V, 70 C, 19.6 dB at ff, 1.62 V, 70 C, 19.3 dB at tt, 70 C) and fold back below 0.3 V by up to 2.4 dB, and the fast-cold ones deviate by up to 2.76 dB. These misses stand as project rows on a moved locked corner and in `signoff/pending`. The cause is the voltage scale, 0.9 to 1.13 over the crossings, whose spread the ideal quadratic cannot span with 20 dB and 2 dB at once.

## Core layout

![Core layout, generated from build/gds/core.gds by scripts/plot_layout.py](core_layout.png)

The core is drawn by layout/core.py. Each squarer's pair units sit in two rows of one common-centroid array with series dummies at the row ends, and the two squarers are mirrored about the same centre. The feedback diodes sit in the middle of their rows with the sink units on both sides, and the collector and copy units share one row, both squarers mirrored. It measures 33948 um^2, and its wiring capacitance, well and ring included, is 2923 fF in all (core configuration, same run). DRC is clean in KLayout and Magic and LVS matches.

## Blocks

| Block | Contents |
|---|---|
| squarer | two cross-coupled nfet_01v8_lvt pairs, k = 3 (unit 2/26 as two 2/13 in series), 2 uA tail sinks, an Io1 collector of four pfet_01v8_lvt 18/12 under four 6/1 cascode units, an Io1/2 copy of two units into a ten-unit 2/16 feedback diode whose 18-unit copies add 0.9 Io1 to each tail |
| core | the two squarers, drawn; fbo and fb of each squarer are separate ports tied at the top level |
| combiner | eight 18/12 copies of squarer 1's collector (2 Io1) and twenty 2/16 copies of squarer 2's feedback diode (Io2), meeting at an inner node that reaches iout through a common-gate pfet |
| ladder | res_high_po string whose current comes from the overdrive of a replica of the pair unit, four matched pfet_01v8_lvt followers, the input-level servo that holds the lowest tail near 0.2 V, the low-end clamp, and a switch that keeps the string off without a reference |
| bias | reference diode behind a series switch, nbias, pbias and pcas lines, power-down buffer and clamps |

## Not yet shown

The Python model of the curve's errors and noise, its model_error row and the taps_exchanged fault are not built. The bias, ladder and combiner blocks are not drawn. The list of open items is `signoff/pending`.
