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

## Results

These figures come from the CI run of 2026-12-25, `.ci/run` on a fresh clone
of commit d2b6840. They are schematic figures: the core is not drawn yet, so
nothing is extracted. The run ended `SIGNOFF OPEN`, with every failure on the
pending list. The rows that fail are those of the model, the trim register and
its flow, which are not built yet and have no value. Mismatch rows give the
worst of 30 seeds.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain, input common mode 1.4 V and 2.0 V | at least 85 | 126.92 | dB | ss_cold | 126.92 | 130.44 | met on the schematic |
| Unity-gain frequency of the loop gain with 10 pF (extracted core) | at least 4 | 6.9848 | MHz | ff_hot | 6.9848 | 14.169 | met on the schematic |
| Phase margin of the loop gain with 10 pF (extracted core) | at least 55 | 60.282 | deg | ff_hot | 60.282 | 72.21 | met on the schematic |
| Trim range from mid-scale, the smaller of the two directions | at least 6 | 7.4212 | mV | ff_cold | 7.4212 | 10.157 | met on the schematic |
| Largest offset step between adjacent trim codes | at most 0.4 | 0.32843 | mV | ss_hot | 0.23993 | 0.32843 | met on the schematic |
| Largest offset step between adjacent trim codes, over 30 mismatch seeds | at most 0.4 | 0.30719 | mV | tt sample 2 | 0.26036 | 0.30719 | met on the schematic |
| Residual offset after the production trim at 27 C, over 30 mismatch seeds | at most 400 | 136.39 | uV | tt sample 28 | 5.3588 | 136.39 | met on the schematic |
| Residual offset from -40 to 125 C and 3.0 to 3.6 V with the 27 C code held, same seeds | at most 1.5 | 0.27289 | mV | tt sample 25 | 0.021728 | 0.27289 | met on the schematic |
| Supply current at the worst trim code | at most 400 | 201.38 | uA | tt | 201.38 | 201.38 | met on the schematic |
| Input noise density at 1 kHz (schematic, estimated from .noise) | at most 40 | 51.943 | nV/rtHz | ss_hot | 35.748 | 51.943 | missed on the schematic (stretch) |
| Settled buffer error over the 1.4 to 2.0 V input range, typical corner | at most 0.4 | 0.14077 | mV | tt | 0.14077 | 0.14077 | met on the schematic |
| Settled buffer error over the 1.4 to 2.0 V input range | at most 1.5 | 0.17012 | mV | ss_hot | 0.12563 | 0.17012 | met on the schematic |
| Small-step overshoot in unity gain with 10 pF (13% is a two-pole loop at 55 degrees) | at most 13 | 7.498 | % | ff_hot | 3.2e-05 | 7.498 | met on the schematic |
| Buffer error after both supplies ramp up, the analog supply first | at most 1.5 | 0.169 | mV | ss_hot | 0.124 | 0.169 | met on the schematic |
| Untrimmed offset of the model against the transistors, every seed | at most 100 |  | uV |  |  |  | not measured |
| Self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Router violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Largest offset step between adjacent trim codes, over 30 mismatch seeds at ss_hot | at most 0.4 | 0.36273 | mV | ss_hot sample 2 | 0.31809 | 0.36273 | met on the schematic |
| Buffer error after both supplies ramp up, dvdd first | at most 1.5 | 0.169 | mV | ss_hot | 0.124 | 0.169 | met on the schematic |
| Comparator decision time from either rail at an overdrive of 0.1 step, within the procedure's 3 ms wait | at most 3000 | 1940.4 | us | ss_hot | 1435.1 | 1940.4 | met on the schematic |
| Smallest Vds minus Vdsat of the analog devices, input at 1.4 V and 2.0 V | at least 50 | 91.561 | mV | ss_cold | 91.561 | 107.93 | met on the schematic |
| Gap between one loop switch opening and the other closing, entering and leaving comparator mode | at least 20 | 71.948 | ns | ff_cold | 71.948 | 226.3 | met on the schematic |
| Peak current into the bridge's 1 kohm source during a mode change with the output at a rail | at most 50 | 24.433 | uA | ff_cold | 7.7102 | 24.433 | met on the schematic |
| Level shifters at code 32 and buffer mode while dvdd is absent, and after it leaves again | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Every level shifter follows its input once dvdd is up | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Static current of the level shifters and the dvdd detector | at most 2 | 1.0612 | uA | ff_cold | 0.34927 | 1.0612 | met on the schematic |

The noise row is a stretch goal and is missed at three of the five corners;
it stands in `signoff/pending` with the rest.

Each bench's wall time at tt in that run, read from the file times of its run
folder, while the sign-off ran its other simulations alongside. The spec check
as a whole took 620 s on eight cores.

| Bench | Figures | Wall time at tt |
|---|---|---|
| openloop | dc_gain_db, ugf_mhz, pm_deg | 14 s |
| trim | range_mv, step_mv | 34 s |
| production | residual_uv, held_mv (one seed) | 90 s |
| supply | idd_ua | 16 s |
| noise | en_1khz_nv | 4 s |
| follow | error_mv | 7 s |
| step | overshoot_pct | 16 s |
| startup | error_mv | 6 s |
| startup_reverse | error_mv | 9 s |
| decision | time_us | 3 s |
| headroom | margin_mv | 6 s |
| testnet | gap_min_ns, inp_peak_ua | 2 s |
| lvlshift | hold_ok, follow_ok, idd_static_ua | 4 s |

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

`make timed` runs the whole search as one transient at the procedure's own
timing for seeds 1 to 3 at tt, and prints each decision beside the settled
one. It takes about 1.5 minutes a seed, so it is not part of `make check`.

## Layout

The core (stage1 and trimdac) is drawn by `layout/core.py`, a short
klayout.db script that places the kit's PCells in one common-centroid array
from the sizes in `sizing/sizes.csv`, so a resize redraws it. The input pair
and the load with its cascodes are interdigitated with dummies, the tail units
share one array with the DAC's reference unit, and each DAC bit's units are
spread symmetrically about the array's centre with dummies at its edges. The
script draws its own straight wires and labels every port on metal in the top
cell `core`. It writes `build/layout/core.gds`, which is never committed.

![core layout](doc/core_layout.png)

`signoff/core.toml` judges the drawn core alone: DRC, LVS, extraction and the
row `core_trim_step` on the extracted core at the five corners. In
`signoff/majtrim.toml` the core has its layout too, so every bench of the
whole amplifier simulates the extracted core, while the other blocks stay
schematics with their estimated wire loads. `layout/rules.py` measures two of
the kit's rules on the GDS as well: every N+ area outside a well within 20 um
of a contacted substrate tie (LU.b), and the space beside a wide line on
Metal1 to Metal5 and TopMetal2. It prints each worst distance and the count of
violations, which core.toml's `rules` bench gives as rows.

## Using it

The project needs these tools on the machine: the sign-off command `signoff`,
ngspice with the kit's compiled models, the IHP SG13G2 kit under `$PDK_ROOT`,
and a Python with the klayout module (`$PYTHON_EXE`, by default
`/opt/eda/bin/python3`) for the layout scripts. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means every failure
is on the pending list, `signoff/pending`, which CI prints.

    make          # sizing and the typical-corner benches
    make check    # tests, then signoff run on signoff/core.toml and signoff/majtrim.toml, whole

Both install the Python packages in `requirements.txt` first and draw the core
before any simulation. Other targets:

| Target | What it does |
|---|---|
| `make fit` | regenerates the fitted table (about a minute) |
| `make layout` | draws `build/layout/core.gds` |
| `make layout-picture` | redraws `doc/core_layout.png` from it |
| `make timed` | the whole trim search as one transient at the procedure's timing, seeds 1 to 3 at tt |
| `make crossings` | each block's shortest bench at the crossings of the ranges that the five corners do not hold (`doc/crossings.rst`) |
| `make seeds-corners` | the production bench over its 30 seeds at ss_hot and ff_cold (`doc/crossings.rst`) |

The last three take many minutes and are not part of `make check`.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block; `majtrim.sp` only wires the leaves |
| benches/ | ngspice decks, one per figure, and their post scripts |
| sizing/ | the fit, the sizing script and their generated tables |
| layout/ | the core's drawing script, its picture and the rule measurements |
| trim/ | the tester's procedure, the production bench, the trim-edge bench and the timed search |
| measure/ | measurement code of the post scripts and the production bench |
| sim/ | ngspice runs, the pipe session and the netlist reader |
| crossings/ | the crossing and lot runs, and their passives configuration |
| signoff/ | the locked limits, both configurations and the pending list |
| tests/ | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design review, design failures, crossings and the layout picture |
