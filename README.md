# legexpo

legexpo is a SKY130 analog hard macro that turns a control voltage of 0.3 to 0.9 V into a bias current that is exponential in the control: 0.5 to 5 uA, 20 dB, linear in dB. It is meant for the gain stage of an AGC loop on a battery-powered sensor chip. It runs from one 1.62 to 1.98 V supply, takes a 1 uA reference current, and powers down to leakage on a level input.

Two Kimura squarers (cross-coupled unbalanced NMOS pairs, k = 3) each return 0.9 of their own output current to their tails. This local current feedback widens the square-law range to cover the whole control range. A cascoded combiner forms Iout = 2 Io1 - Io2, which is the quadratic 1 + a1 X + a2 X^2 with a1 = 1.5 and a2 = a1^2/2, the best quadratic fit of an exponential over the range.

```
            +-------------------------------------------------------------+
  vctrl --->| ladder: followers on vctrl, Vr1, Vr2   vc,vr1,vr2   core     |
            |   res_high_po string, replica current ----------->  sq1 ----+--> Io1 (2x) --+
            |   input-level servo  <----- tails t1a..t2b -------  sq2 ----+--> Io2 (1x) --+--> combiner --> iout
            |   low-end clamp                                             |
  ibias --->| bias: reference, nbias pbias pcas, pd buffer, switches      |
  pd ------>|                                                             |
            +-------------------------------------------------------------+
```

## Results

The figures below come from `make signoff` (both configurations) on commit db7eb6b, the last commit that changed a circuit or bench; spec/table.md and spec/values.csv of that run hold them all. The converter rows run on the extracted core (Magic, capacitance only) with the schematic of the bias, ladder and combiner blocks. The core's own configuration ends in SIGNOFF PASS, the converter's in SIGNOFF OPEN with every miss in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Span over 0.3 to 0.9 V, extracted core | at least 20 dB | 22.22 | 22.48 | 20.40 | met |
| Least slope (monotonic), extracted core | at least 0 dB/V | 22.0 | 19.5 | 19.6 | met |
| Deviation from the best-fit dB line, extracted core | at most 2 dB | 1.65 | 1.87 | 1.19 | met |
| Cover of 0.5 and 5 uA at the ends, typical, extracted core | at least 0 dB | 1.00 | | | met |
| Cover, every corner, extracted core | at least -3 dB | 1.00 | 0.08 | -0.67 | met |
| Active power at 0.9 V, extracted core | at most 72 uW | 62.6 | | | met |
| Power-down supply current, extracted core | at most 200 nA | 23.1 | 21.1 | 26.3 | met |
| Wake-up to 0.5 dB, extracted core | at most 20 us | 11.2 | 15.5 | 9.7 | met |
| Mid-range sigma, 30 samples, extracted core | at most 0.4 dB | 0.286 | | | met |
| Squarer loop gain, extracted core | at most 0.7 | 0.442 | 0.440 | 0.443 | met |
| Squarer loop gain, 30 samples, extracted core | at most 0.7 | 0.448 (worst) | | | met |
| Core loop gain, core configuration, extracted core | at most 0.7 | | | 0.443 (worst) | met |
| Servo phase margin, extracted core | at least 45 deg | 48.9 | 59.2 | 50.2 | met |
| Model against transistors | at most 0.5 dB | | | | model not built, pending |
| Fold-back below 0.3 V (project row) | at most 0 dB | 0 | 0 | 0 | met |
| Saturation margin at 0.3 and 0.9 V (project row) | at least 0 mV | | 12.6 | | met |
| String regulator phase margin (project row) | at least 45 deg | 72.6 | 73.9 | 70.9 | met |
| Servo phase margin while the clamp holds (project row) | at least 45 deg | 64.8 | 63.6 | 67.2 | met |
| Supply current with the reference open (project row) | at most 200 nA | 0.26 | 0.14 | 2.06 | met |
| Square-law residual of one squarer (project row, schematic) | at most 2 % | 1.15 | 1.75 | 0.66 | met |
| Combiner output error at 1.62 and 1.98 V (project row, schematic) | at most 1 % | 0.18 | 0.11 | 0.38 | met |
| Deviation within 1 dB (stretch) | at most 1 dB | 1.65 | 1.87 | 1.19 | missed |
| Span of 24 dB (stretch) | at least 24 dB | 22.22 | 22.48 | 20.40 | missed |

Rows at the crossings of the supply and temperature ranges, on a locked corner moved with `at`, extracted core:

| Row | Limit | Point | Figure | Status |
|---|---|---|---|---|
| Monotonic | at least 0 dB/V | ss, 1.62 V, 70 C | 5.17 | met |
| Monotonic | at least 0 dB/V | ff, 1.62 V, 70 C | 12.5 | met |
| Saturation margin | at least 0 mV | ss, 1.62 V, 70 C | 26.5 | met |
| Saturation margin | at least 0 mV | ff, 1.62 V, 70 C | 10.4 | met |
| Span | at least 20 dB | ss, 1.62 V, 70 C | 17.65 | missed, pending |
| Span | at least 20 dB | ff, 1.62 V, 70 C | 19.63 | missed, pending |
| Span | at least 20 dB | tt, 1.8 V, 70 C | 19.28 | missed, pending |
| Deviation | at most 2 dB | ff, 0 C, 1.62 and 1.98 V | 2.76 | missed, pending |
| Fold-back | at most 0 dB | ss, 1.62 V, 70 C | 2.39 | missed, pending |
| Fold-back | at most 0 dB | ff, 1.62 V, 70 C | 1.35 | missed, pending |

The core measures 33948 um^2 and its wiring capacitance is 2923 fF in all (core configuration, same run). Every crossing, with every block's shortest bench, is in doc/crossings.md.

![Iout against vctrl at the three corners, extracted core, same run](doc/curve.png)

## Use

The main job draws the core, runs the transfer curve on its extraction at the typical corner, prints its figures and writes a plot of Iout in dB against vctrl to build/curve_tt.png. Both commands install the Python packages of requirements.txt on their first run:

    make sweep            # CORNER=ss_cold or ff_hot for the other corners

The tests run the measurement scripts' own tests, draw the core and then `signoff run` on each configuration in signoff/ (legexpo, the converter, of kind models, and core, the drawn block, of kind analog):

    make test

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines, with ngspice, Magic, Netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/core.toml` checks the drawn core in DRC (KLayout and Magic), matches it to its schematic with Netgen, extracts it and runs its loop bench. `signoff run signoff/legexpo.toml` simulates every bench on the extracted core at the typical, slow-cold and fast-hot corners, and a 30-sample fixed-seed mismatch run where matching matters. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | hand-written SPICE, one block a file: squarer, core, combiner, ladder, bias, legexpo |
| layout | the core's gdstk script; `make layout` writes build/gds/core.gds |
| benches | ngspice decks, one for each row, and the Python scripts that compute figures from them |
| signoff | the sign-off configuration, the locked limits and the pending list |
| scripts | gm/ID sweep (tables/ is its output), plotting and the crossings run |
| tests | tests of the measurement scripts, and the planted faults |
| crossings | corners outside the specification's three, run by `make crossings` |
| doc | datasheet, design review, notes on design failures |
