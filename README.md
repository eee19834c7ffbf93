# Majtrim

Majtrim is a precision unity-gain buffer for the bridge-sensor channel of an
industrial transmitter on IHP SG13G2. It is built from sg13_hv MOS, runs from
3.0 to 3.6 V, drives 10 pF with the input anywhere from 1.4 to 2.0 V, and holds
its offset from -40 to 125 C after a trim at production test. The trim is a
6-bit current DAC in the first stage's load. A test mode turns the amplifier
into a comparator on a test pin, so the tester trims the amplifier alone and
not the whole channel.

Every device size comes from `sizing/size.py`, which minimises a weighted
global error over DC gain, gain-bandwidth, slew rate and untrimmed offset sigma
on a square law fitted locally to the kit's devices (`sizing/fit.py`).

```
 ibias -> bias --nbias, ncas, pcas, ptrack-----------------+
                                                          v
 inp --+----------------------------> core = stage1 + trimdac --o1--> stage2 --> out --+-- 10 pF
       |               inn <--+            ^ code, cmp (vdd levels)                    |
       |                      |            |                               sense <-----+
       +--short--> testnet <--+--fb-- sense    lvlshift <-- code[5:0], cmp, mon (dvdd levels)
                    | out -> tout (comparator)
                    + nbias -> atest (monitor)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | analog supply, 3.0 to 3.6 V |
| dvdd | supply | 1.2 V logic supply of the trim register |
| ibias | in | 10 uA bias current from vdd |
| inp | in | input, 1.4 to 2.0 V |
| out | out | output, 10 pF load |
| sense | in | feedback sense, tied to out at the load |
| tout | out | comparator output in comparator mode |
| atest | out | analog test line (bias monitor) |
| code5 to code0 | in | trim code at dvdd levels, reset 32 |
| cmp, mon | in | comparator and monitor modes at dvdd levels, reset 0 |

| cmp | mon | Mode |
|---|---|---|
| 0 | 0 | buffer |
| 1 | 0 | comparator for trim: loop open, inn shorted to inp, tout follows out |
| 0 | 1 | bias monitor on atest |

## Trim

The tester runs `trim/procedure.py` at 27 C: six successive-approximation
decisions in comparator mode, each read on tout 3 ms after the code is loaded.
Comparator mode adds half a step, so the search ends on the code nearest zero
offset. The code is then held over temperature and supply.

## Results

RESULTS_TABLE

## Using it

The sign-off command `signoff` is a tool the project needs; it must be on the
PATH. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
every failure is on the pending list, `signoff/pending`, which CI prints.

    make          # sizing and the typical-corner benches
    make check    # tests, then signoff run signoff/majtrim.toml whole

Both install the Python packages in `requirements.txt` first. `make fit`
regenerates the fitted table, which takes about a minute.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block; `majtrim.sp` only wires the leaves |
| benches/ | ngspice decks, one per figure, and their post scripts |
| sizing/ | the fit, the sizing script and their generated tables |
| trim/ | the tester's procedure and the production bench |
| measure/ | measurement code of the post scripts and the production bench |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review and design failures |
