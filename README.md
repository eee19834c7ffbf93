# Majtrim

Majtrim is a precision unity-gain buffer for the bridge-sensor channel of an
industrial transmitter on IHP SG13G2. It is built from sg13_hv MOS, runs from
3.0 to 3.6 V, drives 10 pF with the input anywhere from 1.4 to 2.0 V, and holds
its offset from -40 to 125 C after a trim at production test. The trim is a
6-bit current DAC in the first stage's load. A test mode turns the amplifier
into a comparator on a test pin, so the tester trims the amplifier alone and
not the whole channel.

The same amplifier has a second, faster range for an ADC driver's 20 pF. A
ninth register bit, `fast`, switches an added driver and sink section into the
output stage and shorts part of the nulling resistor, and the trim code found
in the normal range holds in both. The fast range settles a 0.6 V step into
20 pF within 1 us and keeps 55 degrees of phase margin with any load from 10
to 20 pF, but its loop UGF with 20 pF stays short of its own 8 MHz row at the
hot corners (see Results).

Every device size comes from `sizing/size.py`, which minimises a weighted
global error over DC gain, gain-bandwidth, slew rate and untrimmed offset sigma
on a square law fitted locally to the kit's devices (`sizing/fit.py`). The fast
range's sections and the shorted part of Rz come from a loop model of both
ranges (`sizing/loop.py`): stage 1's transfer and output admittance from an
ngspice AC run of the core at each corner (`sizing/stage_one.sp`), and stage 2
as a small-signal network of its devices' operating points. It reads the phase
margin of both ranges within 0.67 degrees of ngspice's loop decks on the same
cells at every corner and load (`sizing/operating_points.csv`).

```
 ibias -> bias --nbias, ncas, pcas, ptrack-----------------+
                                                          v
 inp --+----------------------------> core = stage1 + trimdac --o1--> stage2 --> out --+-- 10 pF (20 pF fast)
       |               inn <--+            ^ code, cmp (vdd levels)  ^ fast            |
       |                      |            |                               sense <-----+
       +--short--> testnet <--+--fb-- sense    lvlshift <-- code[5:0], cmp, mon, fast (dvdd levels)
                    | out -> tout (comparator)
                    + nbias -> atest (monitor)
```

## Results

These figures come from the CI run of 2026-12-26, `.ci/run` on a fresh clone
of commit aafc7b2 with an empty HOME and a copy of shared/ beside it, which
took 44 minutes on eight cores. The core is drawn and extracted in both
configurations, and the other blocks are schematics with their estimated wire
loads; the Source column says which. `signoff/core.toml` ended `SIGNOFF PASS`
and `signoff/majtrim.toml` ended `SIGNOFF OPEN`: every row of the
specification is met in the normal range, and the only open item is the fast
range's loop UGF with 20 pF at the hot corners, which is on the pending list
with six recorded attempts (`doc/attempts/`). Mismatch rows give the worst of
30 seeds.

The drawn core alone (`signoff/core.toml`): DRC clean, LVS matched, extracted,
and its trim step on the extracted core at the five corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Largest offset step between adjacent trim codes, with the core drawn and extracted | at most 0.4 | 0.32847 | mV | ss_hot | 0.2399 | 0.32847 | met | extracted core |
| N+ areas outside a well farther than 20 um from a contacted substrate tie (LU.b) | at most 0 | 0 |  | tt | 0 | 0 | met | drawn core |
| Spaces below the limit beside a wide line over a long run, Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | tt | 0 | 0 | met | drawn core |

The whole amplifier (`signoff/majtrim.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| DC open-loop gain, input common mode 1.4 V and 2.0 V | at least 85 | 126.89 | dB | ss_cold | 126.89 | 130.42 | met | extracted core, other blocks schematic |
| Unity-gain frequency of the loop gain with 10 pF (extracted core) | at least 4 | 6.8248 | MHz | ff_hot | 6.8248 | 13.858 | met | extracted core, other blocks schematic |
| Phase margin of the loop gain with 10 pF (extracted core) | at least 55 | 58.398 | deg | ff_hot | 58.398 | 70.324 | met | extracted core, other blocks schematic |
| Trim range from mid-scale, the smaller of the two directions | at least 6 | 7.4199 | mV | ff_cold | 7.4199 | 10.157 | met | extracted core, other blocks schematic |
| Largest offset step between adjacent trim codes | at most 0.4 | 0.32847 | mV | ss_hot | 0.2399 | 0.32847 | met | extracted core, other blocks schematic |
| Largest offset step between adjacent trim codes, over 30 mismatch seeds | at most 0.4 | 0.29861 | mV | tt sample 6 | 0.26454 | 0.29861 | met | extracted core, other blocks schematic |
| Residual offset after the production trim at 27 C, over 30 mismatch seeds | at most 400 | 133.79 | uV | tt sample 9 | 5.8 | 133.79 | met | extracted core, other blocks schematic |
| Residual offset from -40 to 125 C and 3.0 to 3.6 V with the 27 C code held, same seeds | at most 1.5 | 0.34124 | mV | tt sample 24 | 0.044644 | 0.34124 | met | extracted core, other blocks schematic |
| Supply current at the worst trim code | at most 400 | 211.74 | uA | tt | 211.74 | 211.74 | met | extracted core, other blocks schematic |
| Settled buffer error over the 1.4 to 2.0 V input range, typical corner | at most 0.4 | 0.14072 | mV | tt | 0.14072 | 0.14072 | met | extracted core, other blocks schematic |
| Settled buffer error over the 1.4 to 2.0 V input range | at most 1.5 | 0.16965 | mV | ss_hot | 0.12552 | 0.16965 | met | extracted core, other blocks schematic |
| Small-step overshoot in unity gain with 10 pF (13% is a two-pole loop at 55 degrees) | at most 13 | 8.631 | % | ff_hot | 0.01308 | 8.631 | met | extracted core, other blocks schematic |
| Buffer error after both supplies ramp up, the analog supply first | at most 1.5 | 0.168 | mV | ss_hot | 0.124 | 0.168 | met | extracted core, other blocks schematic |
| Untrimmed offset of the model against the transistors, every seed | at most 100 | 11.341 | uV | tt sample 25 | 0.0798 | 11.341 | met | model against the extracted core |
| Self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Worst setup slack at the slow and fast corners | at least 0 | 38.99 | ns | tt | 38.99 | 38.99 | met | routed register |
| Worst hold slack at the slow and fast corners | at least 0 | 0.128 | ns | tt | 0.128 | 0.128 | met | routed register |
| Router violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed register |
| Held offset from -40 to 125 C and 3.0 to 3.6 V of a part trimmed at 27 C with one pair side shifted by +6 mV and by -6 mV, a flat offset near the end of the trim range | at most 1.5 | 1.3875 | mV | ss_cold | 1.1038 | 1.3875 | met | extracted core, other blocks schematic |
| Smallest signed step between adjacent trim codes in the DAC's direction; 1 uV, above ngspice's noise on the offset, stands in for a bound above zero | at least 0.001 | 0.23711 | mV | ff_cold | 0.23711 | 0.32495 | met | extracted core, other blocks schematic |
| Smallest signed step between adjacent trim codes in the DAC's direction, over 30 mismatch seeds | at least 0.001 | 0.2256 | mV | tt sample 14 | 0.2256 | 0.27256 | met | extracted core, other blocks schematic |
| Largest offset step between adjacent trim codes, over 30 mismatch seeds at ss_hot | at most 0.4 | 0.35799 | mV | ss_hot sample 6 | 0.32249 | 0.35799 | met | extracted core, other blocks schematic |
| Buffer error after both supplies ramp up, dvdd first | at most 1.5 | 0.168 | mV | ss_hot | 0.124 | 0.168 | met | extracted core, other blocks schematic |
| Comparator decision time from either rail at an overdrive of 0.1 step, within the procedure's 3 ms wait | at most 3000 | 1938.9 | us | ss_hot | 1434.8 | 1938.9 | met | extracted core, other blocks schematic |
| Smallest Vds minus Vdsat of the analog devices in the normal and the fast range, input at 1.4 V and 2.0 V | at least 50 | 92.699 | mV | ss_cold | 92.699 | 108.59 | met | extracted core, other blocks schematic |
| Supply current in the fast range at the worst trim code, 20 pF load | at most 400 | 357.51 | uA | tt | 357.51 | 357.51 | met | extracted core, other blocks schematic |
| Gap between one loop switch opening and the other closing, entering and leaving comparator mode | at least 20 | 106.77 | ns | ff_cold | 106.77 | 337.09 | met | schematic |
| Peak current in the bridge's 1 kohm source on the whole amplifier, entering and leaving comparator mode at each rail | at most 50 | 21.247 | uA | ff_cold | 8.2371 | 21.247 | met | extracted core, other blocks schematic |
| Change of supply current from buffer mode to monitor mode, with the tester's 1 Mohm and 20 pF on atest | at most 1 | 9.4869e-05 | % | ss_hot | 4.6944e-05 | 9.4869e-05 | met | extracted core, other blocks schematic |
| atest in monitor mode against nbias in buffer mode, with the tester's 1 Mohm and 20 pF on atest | at most 1 | 0.46143 | % | ff_hot | 0.029135 | 0.46143 | met | extracted core, other blocks schematic |
| Level shifters at code 32 and buffer mode while dvdd is absent, and after it leaves again | at least 1 | 1 |  | tt | 1 | 1 | met | schematic |
| Every level shifter follows its input once dvdd is up | at least 1 | 1 |  | tt | 1 | 1 | met | schematic |
| Static current of the level shifters and the dvdd detector | at most 2 | 1.0614 | uA | ff_cold | 0.35099 | 1.0614 | met | schematic |
| Codes 0 and 63, then 32, 33 and 31 in comparator mode, then code 32 in the fast range, loaded through the register RTL in Icarus: pins off their word, and tout on the wrong side | at most 0 | 0 |  | tt | 0 | 0 | met | extracted core, other blocks schematic |
| Trim range from mid-scale with the codes loaded serially through the register | at least 6 | 7.42 | mV | ff_cold | 7.42 | 10.157 | met | extracted core, other blocks schematic |
| Unity-gain frequency of the loop gain in the fast range, with 20, 14 and 10 pF, input 1.4 V and 2.0 V | at least 8 | 7.1714 | MHz | ss_hot | 7.1714 | 19.509 | missed, on the pending list | extracted core, other blocks schematic |
| Phase margin of the loop gain in the fast range, with 20, 14 and 10 pF, input 1.4 V and 2.0 V | at least 55 | 58.965 | deg | ff_hot | 58.965 | 81.723 | met | extracted core, other blocks schematic |
| Time for the output to come within 0.1 mV of its final value after a 1.4 to 2.0 V input step and back, fast range, 20 pF | at most 1 | 0.4932 | us | ss_hot | 0.2725 | 0.4932 | met | extracted core, other blocks schematic |
| Residual offset in the fast range at 27 C with the normal range's code, over 30 mismatch seeds | at most 400 | 133.61 | uV | tt sample 9 | 5.9529 | 133.61 | met | extracted core, other blocks schematic |
| Offset in the fast range from -40 to 125 C and 3.0 to 3.6 V with the 27 C code of the normal range held, same seeds | at most 1.5 | 0.34264 | mV | tt sample 24 | 0.045822 | 0.34264 | met | extracted core, other blocks schematic |
| Time for the output to come back within 0.1 mV of its settled value after the fast bit is set and cleared in buffer mode, input at 1.4 V and 2.0 V, 10 pF | at most 10 | 5.5795 | us | ss_hot | 1.4112 | 5.5795 | met | extracted core, other blocks schematic |
| Peak output excursion from the settled value before the range change, both ways, input at 1.4 V and 2.0 V, 10 pF | at most 50 | 28.737 | mV | ff_cold | 7.056 | 28.737 | met | extracted core, other blocks schematic |
| Added driver's gate held at vdd and added sink's source at out in the normal range, in buffer mode at 1.4 V and 2.0 V and in comparator mode at each rail, and the gate at o1 and the source at vss in the fast range, at the end of each stay | at least 1 | 1 |  | tt | 1 | 1 | met | extracted core, other blocks schematic |
| Input noise density at 1 kHz (schematic, estimated from .noise) | at most 40 | 51.916 | nV/rtHz | ss_hot | 35.724 | 51.916 | stretch, missed, on the pending list | extracted core, other blocks schematic |

The noise row is a stretch goal of the specification. It is missed at tt,
ss_hot and ff_hot (42.5, 51.9 and 48.1 nV/rtHz) and met at the cold corners,
and it stands in `signoff/pending` with the reason.

The fast range's second cut left the normal range where it was before the
fast range. Against the CI run of fb424fb (the first cut), the normal range's
worst phase margin rose from 57.55 to 58.40 deg and its worst UGF moved from
6.89 to 6.82 MHz (both at ff_hot); before the fast range (8afb7be) they were
58.34 deg and 6.95 MHz. The fast range's worst margin rose
from 49.85 deg (ss_cold, 10 pF) to 58.97 deg (ff_hot, 20 pF, 2.0 V), and its
worst UGF with 20 pF from 6.66 to 7.17 MHz. With 10 pF at ss_cold and 2.0 V,
where only the PMOS half of the Rz gate conducts, the margin is 60.60 deg.
The mismatch rows moved because the new devices take their places in the
PDK's random sequence, so each seed is another set of parts.

The large step of 1.4 to 2.0 V and back, with 10 ns edges, is printed beside
the rows and judges nothing. In the normal range with 10 pF the falling edge
undershoots by 154 to 265 mV (ss_hot to ff_cold) and the rising edge
overshoots by 0.04 to 10.2 mV (ff_hot). In the fast range with 20 pF they are
0.14 to 52.7 mV and 0.08 to 19.6 mV, both largest at ff_hot. The datasheet
shows the curves and gives the cause.

The unity-gain frequency and phase margin rows are extracted figures. The
sizing script's loop model, on the schematic core, reads the extracted
margins about 2 to 5 deg higher, most at the highest crossings, as a pole
near 210 MHz in stage 1 would; it sizes the fast range with that pole.

The five planted faults of `signoff/majtrim.toml` (`tests/faults/`) were each
caught in the CI run of aafc7b2: the kept section of the nulling resistor at
a tenth of its length by phase_margin (28.0 deg at ff_hot on a patched copy),
the DAC diode with half its units by trim_step, the register shifting toward
its low bit by logic_bench, the added sink's source switch gated by fastvb in
place of fastv by range_change_held, and the cmp and mon shifters' inputs
swapped by shifter_follow. The layout fault of `signoff/core.toml` (a missing
via) was caught by LVS.

## Cost of CI

`time bash .ci/run` on a fresh clone of commit aafc7b2 with an empty HOME
reported 44.1 minutes of wall time on eight cores and 280.0 minutes of CPU
(user 277.2, system 2.8). A second fresh clone, of commit 1494e7b, which
changes only the documents, the curves and the plot script, gave the same
results tables in 44.2 minutes and 280.1 minutes of CPU (user 277.3, system
2.9). Both are over the 150 minutes asked of this change and the 3 hours of
CI's budget, so `ci-cost` stands on the pending list. On a two-core machine of
this speed the run would need about 140 minutes, over CI's 120.

Most of that is the machine. The landed commit 1659a28's openloop bench took
42.6 s of CPU at tt here, alone on the machine, against the 20 s that its
README gave, and every bench below costs about twice its figure there. The
change itself moved the cost both ways:

| Change | CPU a run here | Runs in CI |
|---|---|---|
| production, from the part's own buffer-mode node voltages and one held run a range | 227 to 142 s a seed (seed 1, tt, old and new side by side) | 30 |
| held_edge, likewise | 225 to 136 s | 5 |
| pytest's sizing test without ngspice's loop decks (the comment lines it does not compare) | ten deck runs less, about 12 minutes by the bench figures below (not measured alone) | 1 |
| fast_openloop with 14 pF as well as 20 and 10 pF | six cases in place of four | 5 |
| range_change with the comparator stays at each rail | about 15% more time points | 10 |
| step with the large step in the normal range | about 37% more | 5 |
| lvlshift with eight words and the G1 current | about 20% more | 10 |
| planted fault shifter_inputs_swapped | lvlshift at five corners | 5 |

Each bench's cost for one run, as `env time` reported it for `signoff sim` of
that bench at tt on 2026-12-26 on commit 9f7ca23, four benches at once on the
eight cores. CPU is user plus system time. Production and model are per seed,
from two seeds run two at once; the last column gives how many runs CI makes
of each bench (corners, seeds and the planted faults' reruns).

| Bench | Figures | CPU at tt | Wall at tt | Runs in CI |
|---|---|---|---|---|
| openloop | dc_gain_db, ugf_mhz, pm_deg | 46 s | 46 s | 10 |
| trim | range_mv, step_mv, min_step_mv, settle_uv | 61 s | 60 s | 70 |
| production | residual_uv, held_mv, fast_residual_uv, fast_held_mv | 87 s a seed | 103 s | 30 |
| held_edge | held_mv (two parts, pair shifted by +6 and -6 mV) | 144 s | 144 s | 5 |
| supply | idd_ua, fast_idd_ua | 180 s | 179 s | 1 |
| noise | en_1khz_nv, and the spectrum for the datasheet | 30 s | 30 s | 5 |
| follow | error_mv | 46 s | 46 s | 5 |
| step | overshoot_pct, settle_*_us, large_*_mv | 102 s | 101 s | 5 |
| startup | error_mv | 45 s | 45 s | 5 |
| startup_reverse | error_mv | 81 s | 81 s | 5 |
| decision | time_us | 49 s | 48 s | 5 |
| headroom | margin_mv, both ranges | 60 s | 60 s | 5 |
| testnet | gap_min_ns, inp_peak_ua | 7 s | 7 s | 5 |
| kick | inp_peak_ua | 174 s | 173 s | 5 |
| monitor | idd_change_pct, atest_error_pct | 49 s | 49 s | 5 |
| lvlshift | hold_ok, follow_ok, idd_static_ua, the fast ramps | 13 s | 12 s | 10 |
| model | agreement_uv, model_step_mv, transistor_step_mv | 94 s a seed | 102 s | 30 |
| loop | failures, range_mv | 121 s | 121 s | 5 |
| logic | failures, unknown_outputs | 2 s | 1 s | 2 |
| flow | setup_slack_ns, hold_slack_ns, route_violations | 91 s | 79 s | 1 |
| fast_openloop | ugf_mhz, pm_deg, 20, 14 and 10 pF | 96 s | 95 s | 5 |
| fast_step | settle_us, overshoot_up_mv, undershoot_down_mv | 64 s | 64 s | 5 |
| range_change | settle_us, peak_mv, held_ok | 132 s | 132 s | 10 |
| core_trim (core.toml) | step_mv | 62 s | 62 s | 5 |
| rules (core.toml) | tie_violations, wide_space_violations | 18 s | 18 s | 1 |

pytest, now 365 tests, took 438 and 356 s of wall time in the two CI runs beside the two
sign-off runs. No ngspice run of CI came near 5 minutes of CPU; the longest
single runs are supply and kick at about 3 minutes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | analog supply, 3.0 to 3.6 V |
| dvdd | supply | 1.2 V logic supply of the trim register |
| ibias | in | 10 uA bias current from vdd |
| inp | in | input, 1.4 to 2.0 V |
| out | out | output, 10 pF load (10 to 20 pF in the fast range) |
| sense | in | feedback sense, tied to out at the load |
| tout | out | comparator output in comparator mode |
| atest | out | analog test line (bias monitor) |
| code5 to code0 | in | trim code at dvdd levels, reset 32 |
| cmp, mon | in | comparator and monitor modes at dvdd levels, reset 0 |
| fast | in | fast range at dvdd levels, reset 0 |

| cmp | mon | Mode |
|---|---|---|
| 0 | 0 | buffer |
| 1 | 0 | comparator for trim: loop open, inn shorted to inp, tout follows out |
| 0 | 1 | bias monitor on atest |

fast selects the output stage's range in any of these modes: 0 is the normal
range for 10 pF, 1 adds a driver and sink section and shorts a third of Rz for
10 to 20 pF. The level shifter ramps the range over about 3 us, so a change
in buffer mode moves the output by at most about 30 mV. The trim is taken with
fast low and holds in both ranges.

## Trim

The tester runs `trim/procedure.py` at 27 C in the normal range: six
successive-approximation decisions in comparator mode, each read on tout 3 ms
after the code is loaded. Comparator mode adds half a step, so the search ends
on the code nearest zero offset. The code is then held over temperature,
supply and both ranges.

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
ngspice with the PDK's compiled models and its d_cosim bridge to Icarus
Verilog (`ivlng`), the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys, and a
Python with the klayout module (`$PYTHON_EXE`, by default
`/opt/eda/bin/python3`) for the layout scripts. `.ci/run` installs the few
Debian packages that the flow and the faults need (`time`, `python3-yaml`,
`patch`). Only a last line of `SIGNOFF PASS` from `signoff` is signed off.
`SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`,
which CI prints.

    make          # sizing and the typical-corner benches
    make check    # tests, and signoff run on signoff/core.toml and signoff/majtrim.toml, whole, side by side

Both install the Python packages in `requirements.txt` first and draw the core
before any simulation. Other targets:

| Target | What it does |
|---|---|
| `make fit` | regenerates the fitted table (about a minute) |
| `make layout` | draws `build/layout/core.gds` |
| `make layout-picture` | redraws `doc/core_layout.png` from it |
| `make timed` | the whole trim search as one transient at the procedure's timing, seeds 1 to 3 at tt |
| `make sweep-compare` | the production search against a buffer-mode sweep of all 64 codes, over the 30 seeds at tt (about 45 minutes of CPU) |
| `make crossings` | each block's shortest bench at the crossings of the ranges that the five corners do not hold (`doc/crossings.rst`) |
| `make seeds-corners` | the production bench over its 30 seeds at ss_hot and ff_cold (`doc/crossings.rst`) |
| `make model-mc` | 10,000 parts through the offset model at tt, into `build/model/mc.csv` |
| `make plots` | the datasheet's curves in `doc/`, each from runs that its caption names |

The last six take minutes to an hour and are not part of `make check`.

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block; `majtrim.sp` only wires the leaves |
| benches/ | ngspice decks, one per figure, and their post scripts |
| sizing/ | the fit, the sizing script, its loop model with the stage 1 deck, and their generated tables |
| layout/ | the core's drawing script, its picture and the rule measurements |
| trim/ | the tester's procedure, the production bench, the trim-edge bench, the timed search and the sweep comparison with its configuration |
| model/ | the offset, trim-residue and noise model, its command bench and the many-part run |
| rtl/ | the trim register in SystemVerilog |
| flow/ | the register's run through the stock ORFS flow, its constraints and its picture |
| measure/ | measurement code of the post scripts and the production bench |
| sim/ | ngspice runs, the pipe session and the netlist reader |
| crossings/ | the crossing and lot runs, and their passives configuration |
| signoff/ | the locked limits, both configurations and the pending list |
| tests/ | unit tests, their inputs in `tests/cases/`, the register's Icarus benches in `tests/logic/`, planted faults in `tests/faults/` |
| doc/ | datasheet, design review, design failures, crossings, curves and layout pictures |
