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

RESULTS_TABLE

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
