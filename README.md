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

The figures below come from `signoff run signoff/legexpo.toml` on commit 0474a35 in a fresh clone (spec/table.md and spec/values.csv of that run). Every one is from the schematic: nothing is drawn or extracted yet. Circuits and benches have not changed since that commit.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Span over 0.3 to 0.9 V | at least 20 dB | 22.25 | 23.22 | 19.82 | missed at ff_hot, pending |
| Least slope (monotonic) | at least 0 dB/V | 15.5 | 20.7 | 1.44 | met |
| Deviation from the best-fit dB line | at most 2 dB | 1.55 | 1.89 | 0.99 | met |
| Cover of 0.5 and 5 uA at the ends, typical | at least 0 dB | 0.92 | | | met |
| Cover, every corner | at least -3 dB | 0.92 | 1.11 | -1.05 | met |
| Active power at 0.9 V | at most 72 uW | 60.3 | | | met |
| Power-down supply current | at most 200 nA | 36.8 | 33.8 | 42.4 | met |
| Wake-up to 0.5 dB | at most 20 us | 16.0 | 19.0 | 14.0 | met |
| Mid-range sigma, 30 samples | at most 0.4 dB | 0.35 | | | met |
| Squarer loop gain | at most 0.7 | 0.442 | 0.444 | 0.440 | met |
| Squarer loop gain, 30 samples | at most 0.7 | 0.448 (worst) | | | met |
| Servo phase margin | at least 45 deg | 54.3 | 53.3 | 60.6 | met |
| Model against transistors | at most 0.5 dB | | | | model not built, pending |
| Fold-back below 0.3 V (project row) | at most 0 dB | 1.64 | 3.78 | 1.26 | missed, pending |
| Saturation margin at 0.9 V (project row) | at least 0 mV | | -68.3 | | missed, pending |
| Square-law residual of one squarer (project row) | at most 2 % | 1.19 | 1.75 | 0.77 | met |
| Combiner output error at 1.62 and 1.98 V (project row) | at most 1 % | 0.40 | 0.41 | 0.51 | met |
| Deviation within 1 dB (stretch) | at most 1 dB | 1.55 | 1.89 | 0.99 | missed |
| Span of 24 dB (stretch) | at least 24 dB | 22.25 | 23.22 | 19.82 | missed |

![Iout against vctrl at the three corners, schematic, same run](doc/curve.png)

## Use

The main job runs the transfer curve at the typical corner, prints its figures and writes a plot of Iout in dB against vctrl (`pip install matplotlib` for the plot):

    make sweep            # CORNER=ss_cold or ff_hot for the other corners

The tests run the measurement scripts' own tests and then `signoff run` on each configuration in signoff/:

    make test

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines, and ngspice with the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/legexpo.toml` simulates every bench at the typical, slow-cold and fast-hot corners, and a 30-sample fixed-seed mismatch run where matching matters. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | hand-written SPICE, one block a file: squarer, core, combiner, ladder, bias, legexpo |
| benches | ngspice decks, one for each row, and the Python scripts that compute figures from them |
| signoff | the sign-off configuration, the locked limits and the pending list |
| scripts | gm/ID sweep (tables/ is its output) and plotting |
| tests | tests of the measurement scripts, and the planted faults |
| crossings | corners outside the specification's three, run by `make crossings` |
| doc | datasheet, design review, notes on design failures |
