# legexpo datasheet

legexpo is a dB-linear current source for the gain stage of an AGC loop. A control voltage of 0.3 to 0.9 V sets an output current of 0.5 to 5 uA, 20 dB, sourced into the gate of an NMOS mirror. The curve is the quadratic Iout = Imin (1 + u^2) made by two Kimura squarers with local current feedback and a combiner, Iout = 2 Io1 - Io2, with the control mapped so that it approximates an exponential over the range.

Every figure on this page comes from the schematic, through `signoff run signoff/legexpo.toml` of the commit that carries this page (commit 0474a35, in a fresh clone), unless a line says otherwise. Nothing is drawn or extracted yet.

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

The rows of the specification, with their limits and the figures at each corner, are in the results table of the README. The figures below come from the same run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Iout at vctrl = 0.3 V (uA) | 0.429 | 0.440 | 0.453 |
| Iout at vctrl = 0.6 V (uA) | 1.89 | 2.22 | 1.49 |
| Iout at vctrl = 0.9 V (uA) | 5.56 | 6.37 | 4.43 |
| Squarer IB' (uA), sqrange bench | 1.74 | 1.74 | 1.74 |
| Squarer c (uA/V^2), sqrange bench | 12.5 | 14.1 | 10.5 |
| Square-law edge, residual past 2% (V) | 0.445 | 0.430 | 0.470 |
| One squarer's supply at the full-scale input (uA) | 11.9 | 12.4 | 11.1 |
| Servo DC loop gain at vctrl = 0.3 V | 82.5 | 84.5 | 19.5 |
| Servo unity-gain frequency at vctrl = 0.3 V (kHz) | 461 | 337 | 517 |

Active power at full scale is 60.3 uW at tt, which is 33.5 uA from 1.8 V with the 1 uA reference included.

## Transfer curve

![Iout against vctrl at the three corners](curve.png)

The curve has its least slope at the low end, where the parabola bottoms out, and its largest deviation from a straight line in dB at the two ends of the range. Below 0.3 V the ladder clamps the shifted control, so the output flattens instead of rising back along the parabola.

## Blocks

| Block | Contents |
|---|---|
| squarer | two cross-coupled nfet_01v8 pairs, k = 3 (unit 2/22.5 as two 2/11.25 in series), 2 uA tail sinks, an Io1 collector of four pfet_01v8_lvt 18/12 under a wide-swing cascode, an Io1/4 copy into a 10/16 feedback diode whose 36/16 copies add 0.9 Io1 to each tail |
| core | the two squarers, loop closed |
| combiner | eight 18/12 copies of squarer 1's collector (2 Io1) and four 10/16 copies of squarer 2's feedback diode (Io2), meeting at an inner node that reaches iout through a common-gate pfet |
| ladder | res_high_po string whose current comes from the overdrive of a replica of the pair unit, four matched pfet_01v8_lvt followers, the input-level servo that holds the lowest tail near 0.2 V, and the low-end clamp |
| bias | reference diode behind a series switch, nbias, pbias and pcas lines, power-down buffer and clamps |

## Not yet shown

The core layout, its extraction and the rows on the extracted core, the Python model, and the crossings of the corners (slow at 70 C, fast at 0 C and 1.62 V, resistor corners against transistor corners) have not been run. The list of open items is `signoff/pending`.
