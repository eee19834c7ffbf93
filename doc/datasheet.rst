Majtrim precision buffer
========================

Majtrim is a unity-gain buffer for the bridge-sensor channel of an industrial
transmitter on IHP SG13G2. It drives 10 pF from an input anywhere between 1.4
and 2.0 V, runs from a 3.0 to 3.6 V analog supply, and keeps its offset within
1.5 mV from -40 to 125 C after one trim at 27 C in production test. The trim
is a 6-bit current DAC in the first stage's load, loaded through a serial
register in the 1.2 V logic domain. A test mode turns the amplifier into a
comparator on its own test pin, so the tester trims the buffer alone and not
the whole channel.

The amplifier is a two-stage Miller design in sg13_hv devices: an NMOS pair
with cascodes and a cascoded PMOS mirror load, then a PMOS common-source stage
compensated by a MIM capacitor and an rppd nulling resistor. Every size comes
from the sizing script on a square law fitted locally to the PDK's devices.
The first stage and the DAC (the core) are drawn as one common-centroid
array, and every figure of the core below comes from its extracted netlist.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - analog supply, 3.0 to 3.6 V
   * - dvdd
     - supply
     - 1.2 V logic supply of the trim register, 1.08 to 1.32 V
   * - ibias
     - in
     - 10 uA bias current from vdd
   * - inp
     - in
     - input, 1.4 to 2.0 V, from a source of up to 1 kohm
   * - out
     - out
     - output, 10 pF load
   * - sense
     - in
     - feedback sense, wired to out at the load
   * - tout
     - out
     - comparator output in comparator mode, for the tester
   * - atest
     - out
     - bias monitor in monitor mode, for the tester's 1 Mohm
   * - code[5:0], cmp, mon, fast
     - in
     - register outputs at dvdd levels, level-shifted inside

Modes
-----

.. list-table::
   :header-rows: 1

   * - cmp
     - mon
     - Mode
     - What changes
   * - 0
     - 0
     - buffer
     - the normal mode: out follows inp
   * - 1
     - 0
     - comparator
     - the loop opens, inn is shorted to inp, and tout follows the open-loop
       output, so tout is high when the offset at the present code is
       positive
   * - 0
     - 1
     - bias monitor
     - atest reads a replica of the bias diode, drawing nothing from nbias

Leaving comparator mode, the short switch opens before the feedback switch
closes, and the feedback switch closes slowly (about 1 V/us on its gates), so
a railed output never pulls the bridge's source. While dvdd is absent, the
level shifters hold code 32 and buffer mode, which is also the register's
reset word, so the analog supply may come up first.

Fast range
----------

Setting fast switches a second driver and a second sink into the output
stage, for an ADC driver's sampling capacitor of up to 20 pF. The added
sections are about 1.56 times the first ones (14 driver fingers and 148 sink
units) and run at their current density, so o1 and the first stage stay where
they are, and the trim code found in the normal range holds in the fast range
too.

The added driver is switched at its gate. In the fast range a transmission
gate joins its gate to o1, and in the normal range a weak pull-up holds the
gate at vdd, so o1 carries only the switch's junctions and the normal range
keeps its phase margin. The added sink is switched at its source, which is
held at out in the normal range. Cc is the same in both ranges. Rz is drawn in
two sections, and in the fast range a transmission gate shorts 0.35 of it, so
the nulling zero follows the larger gm6 up. Without it the light load's loop
ran flat past the output pole and crossed near 19 MHz at ss_cold with 50
degrees. Nothing in the loop is left floating in either range.

.. list-table::
   :header-rows: 1

   * - Range
     - fast
     - Load
     - Use it for
   * - normal
     - 0
     - 10 pF
     - the bridge channel, and every figure of the specification
   * - fast
     - 1
     - 10 to 20 pF
     - driving an ADC's sampling capacitor, where a full-range step must
       settle to 0.1 mV within 1 us

In the CI run of aafc7b2 (the fast range's table below, extracted core), the fast range
settles the whole input range (1.4 to 2.0 V and back) into 20 pF within
0.1 mV in about half a microsecond, and its loop keeps at least 55 degrees of
phase margin with every load from 10 to 20 pF. Its unity-gain frequency with
20 pF falls to about 7.2 MHz at the hot corners, against the 8 MHz that its
own row asks for. That row is on the pending list, with the six attempts that
show it out of reach while Cc, the core and the supply budget stay as they are.

A large input step is not symmetric. On a falling edge o1 rises toward vdd
to turn the class-A driver off, and the sink keeps pulling out down until the
loop brings o1 back, so in the normal range the output undershoots the new
level by 154 to 265 mV (ss_hot to ff_cold, 10 pF) for about 0.1 us before it
settles. On a rising edge the driver pulls out up with no such lag, and the
overshoot is 0.04 to 10.2 mV (ff_hot). In the fast range the same step into
20 pF undershoots by 0.14 to 53 mV and overshoots by at most 20 mV, both
largest at ff_hot, against 120 to 160 mV of undershoot at tt and ss_hot with
the first cut's smaller sections and whole Rz. A circuit that samples the
output within 0.1 us of a falling step in the normal range sees the
undershoot; the settling figures below are unaffected.

The range may be changed at any time in buffer mode. The register is loaded
as for any other word, with cmp and mon low and the trim code unchanged. The
level shifter ramps fastv and fastvb over about 3 us at tt (2 us at ff_cold,
5 us at ss_hot), so that the sections come in slowly enough for the loop to
follow, and the output moves by at most about 30 mV and is back within 0.1 mV
of its level within 6 us. The tester trims in the normal range, so every word
of the trim has fast low.

Trim
----

A bit of weight 2^k sinks 2^k unit currents from one side of the load. The
unit current is 1/1024 of the pair's current, so one step of the code moves
the offset by about 0.27 mV at 27 C, and the step follows Id/gm of the pair
over process and temperature. Counting from the reset code 32, the trim covers
at least 6 mV each way at every corner.

The tester trims at 27 C, with the buffer at its final input level, and
every word it loads has fast and mon low:

1. Set cmp and load code 32.
2. For each bit from code5 down to code0: set the bit, wait 3 ms, and read
   tout. If tout is above vdd/2, clear the bit again.
3. Load the final code with cmp cleared, and keep it.

In comparator mode one more unit current shifts the decision by half a step,
so the search ends on the code nearest zero offset. The 3 ms wait covers the
slowest decision, from either rail at a tenth of a step of overdrive (at most
2.4 ms at the corners and crossings that were simulated).

Trim register
-------------

The register holds fast, cmp, mon and code[5:0]. The tester shifts a 9-bit
word into sdi, first bit first (fast, cmp, mon, code5 down to code0), on
rising sclk edges, then raises sle over one more rising edge to copy the word
to the outputs. While sle is high the shift register holds, so further sclk
edges load the same word again. An edge with sle high before all 9 bits are in
loads the partial word as it stands. rst_n clears the register to code 32 with
fast, cmp and mon low, at once.

.. list-table:: Register word, in shift order
   :header-rows: 1

   * - Bit
     - Name
     - Reset
     - Function
   * - 8
     - fast
     - 0
     - selects the fast range
   * - 7
     - cmp
     - 0
     - comparator mode
   * - 6
     - mon
     - 0
     - bias monitor mode
   * - 5 to 0
     - code[5:0]
     - 32
     - trim code, code5 first

For example, the first word of the trim (code 32 with cmp) goes in as
0 1 0 1 0 0 0 0 0, and the reset word as 0 0 0 1 0 0 0 0 0.

.. list-table:: Register timing (dvdd 1.08 to 1.32 V)
   :header-rows: 1

   * - Parameter
     - Value
   * - sclk frequency
     - at most 10 MHz
   * - sclk edges for one load
     - 9 with sle low, then 1 with sle high
   * - sdi and sle change
     - within 10 ns after the falling sclk edge
   * - sdi and sle stable before and after the rising sclk edge
     - 40 ns
   * - rst_n release
     - while sclk is low, at least 50 ns before the next rising edge
   * - outputs settled after the loading edge
     - 50 ns
   * - load on each output
     - one level shifter and its wire, about 30 fF

The register has been through the PDK's stock OpenROAD flow at its slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate; its
routed layout is shown below.

Electrical characteristics
--------------------------

Every figure below is the worst over the five corners (tt, ss_cold and
ss_hot at 3.0 V, ff_cold and ff_hot at 3.6 V, -40 and 125 C, with worst- or
best-case passives), or over 30 mismatch seeds where the row says so, from
the CI run of 2026-12-26 on commit aafc7b2 (``.ci/run`` on a fresh clone),
which ended ``SIGNOFF PASS`` for the core and ``SIGNOFF OPEN`` for the whole
amplifier, where only the fast range's loop UGF is open. Every row of the
specification is judged in the normal range. The mismatch figures differ
from earlier runs of the same seeds because the fast range's devices and the
ninth level shifter take their places in the PDK's random sequence, so each
seed is a new set of parts. The
From column says what was simulated. "Extracted core" means the drawn core's
extracted netlist with the other blocks as schematics with estimated wire
loads. The margin is the distance from the limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - Where
     - Margin
     - From
   * - DC open-loop gain
     - input 1.4 and 2.0 V
     - at least 85 dB
     - 126.9 dB
     - ss_cold
     - 41.89 dB
     - extracted core
   * - Unity-gain frequency
     - loop gain, 10 pF
     - at least 4 MHz
     - 6.825 MHz
     - ff_hot
     - 2.825 MHz
     - extracted core
   * - Phase margin
     - loop gain, 10 pF
     - at least 55 deg
     - 58.4 deg
     - ff_hot
     - 3.398 deg
     - extracted core
   * - Small-step overshoot
     - 10 mV step at 1.4 and 2.0 V, 10 pF
     - at most 13 %
     - 8.631 %
     - ff_hot
     - 4.369 %
     - extracted core
   * - Small-step settling to 0.1 mV
     - 10 mV step at 1.4 and 2.0 V, 10 pF, each edge
     - none
     - 0.151 us
     - ss_cold
     - -
     - extracted core
   * - Settled buffer error
     - input 1.4 to 2.0 V, tt
     - at most 0.4 mV
     - 0.1407 mV
     - tt
     - 0.2593 mV
     - extracted core
   * - Settled buffer error
     - input 1.4 to 2.0 V
     - at most 1.5 mV
     - 0.1696 mV
     - ss_hot
     - 1.33 mV
     - extracted core
   * - Supply current
     - tt, worst trim code
     - at most 400 uA
     - 211.7 uA
     - tt
     - 188.3 uA
     - extracted core
   * - Trim range from mid-scale
     - smaller direction
     - at least 6 mV
     - 7.42 mV
     - ff_cold
     - 1.42 mV
     - extracted core
   * - Trim step
     - largest between adjacent codes
     - at most 0.4 mV
     - 0.3285 mV
     - ss_hot
     - 0.07153 mV
     - extracted core
   * - Trim step
     - 30 seeds, tt
     - at most 0.4 mV
     - 0.2986 mV
     - tt sample 6
     - 0.1014 mV
     - extracted core
   * - Trim step
     - 30 seeds, ss_hot
     - at most 0.4 mV
     - 0.358 mV
     - ss_hot sample 6
     - 0.04201 mV
     - extracted core
   * - Trim step, core alone
     - -
     - at most 0.4 mV
     - 0.3285 mV
     - ss_hot
     - 0.07153 mV
     - extracted core
   * - Smallest signed trim step
     - -
     - at least 0.001 mV
     - 0.2371 mV
     - ff_cold
     - 0.2361 mV
     - extracted core
   * - Smallest signed trim step
     - 30 seeds, tt
     - at least 0.001 mV
     - 0.2256 mV
     - tt sample 14
     - 0.2246 mV
     - extracted core
   * - Residual offset after trim
     - 27 C, input 1.4 to 2.0 V, 30 seeds
     - at most 400 uV
     - 133.8 uV
     - tt sample 9
     - 266.2 uV
     - extracted core
   * - Held offset
     - -40 to 125 C, 3.0 to 3.6 V, 30 seeds
     - at most 1.5 mV
     - 0.3412 mV
     - tt sample 24
     - 1.159 mV
     - extracted core
   * - Held offset near the end of the range
     - pair shifted by +6 and -6 mV
     - at most 1.5 mV
     - 1.387 mV
     - ss_cold
     - 0.1125 mV
     - extracted core
   * - Model against transistors
     - untrimmed offset, 30 seeds
     - at most 100 uV
     - 11.34 uV
     - tt sample 25
     - 88.66 uV
     - model against the extracted core
   * - Input noise at 1 kHz (stretch)
     - .noise, 1 kohm source included
     - at most 40 nV/rtHz
     - 51.92 nV/rtHz
     - ss_hot
     - missed by 11.92 nV/rtHz
     - extracted core
   * - Start-up error, vdd first
     - -
     - at most 1.5 mV
     - 0.168 mV
     - ss_hot
     - 1.332 mV
     - extracted core
   * - Start-up error, dvdd first
     - -
     - at most 1.5 mV
     - 0.168 mV
     - ss_hot
     - 1.332 mV
     - extracted core
   * - Comparator decision time
     - 0.1 step overdrive, either rail
     - at most 3000 us
     - 1939 us
     - ss_hot
     - 1061 us
     - extracted core
   * - Headroom
     - smallest Vds - Vdsat, input 1.4 and 2.0 V, both ranges
     - at least 50 mV
     - 92.7 mV
     - ss_cold
     - 42.7 mV
     - extracted core
   * - Bridge kick
     - mode changes at either rail
     - at most 50 uA
     - 21.25 uA
     - ff_cold
     - 28.75 uA
     - extracted core
   * - Break-before-make gap
     - entering and leaving comparator mode
     - at least 20 ns
     - 106.8 ns
     - ff_cold
     - 86.77 ns
     - schematic
   * - Monitor supply change
     - 1 Mohm and 20 pF on atest
     - at most 1 %
     - 9.487e-05 %
     - ss_hot
     - 0.9999 %
     - extracted core
   * - Monitor reading error
     - against unloaded nbias
     - at most 1 %
     - 0.4614 %
     - ff_hot
     - 0.5386 %
     - extracted core
   * - Level-shifter static current
     - -
     - at most 2 uA
     - 1.061 uA
     - ff_cold
     - 0.9386 uA
     - schematic
   * - Register in the loop
     - codes loaded serially, pins and tout
     - at most 0
     - 0
     - tt
     - 0
     - RTL in the amplifier's loop
   * - Register self-check failures
     - -
     - at most 0
     - 0
     - tt
     - 0
     - RTL in Icarus
   * - Register outputs unknown after reset
     - -
     - at most 0
     - 0
     - tt
     - 0
     - RTL in Icarus
   * - Register setup slack
     - slow and fast corners, 5% derate
     - at least 0 ns
     - 38.99 ns
     - tt
     - 38.99 ns
     - routed register
   * - Register hold slack
     - slow and fast corners, 5% derate
     - at least 0 ns
     - 0.128 ns
     - tt
     - 0.128 ns
     - routed register
   * - Register router violations
     - -
     - at most 0
     - 0
     - tt
     - 0
     - routed register

In the fast range (fast = 1), from the same run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - Where
     - Margin
     - From
   * - Loop UGF
     - 20, 14 and 10 pF, input 1.4 and 2.0 V
     - at least 8 MHz
     - 7.171 MHz
     - ss_hot
     - missed by 0.8286 MHz
     - extracted core
   * - Phase margin
     - 20, 14 and 10 pF, input 1.4 and 2.0 V
     - at least 55 deg
     - 58.97 deg
     - ff_hot
     - 3.965 deg
     - extracted core
   * - Settling to 0.1 mV
     - 1.4 to 2.0 V step and back, 20 pF, each edge
     - at most 1 us
     - 0.4932 us
     - ss_hot
     - 0.5068 us
     - extracted core
   * - Supply current
     - tt, worst trim code, 20 pF
     - at most 400 uA
     - 357.5 uA
     - tt
     - 42.49 uA
     - extracted core
   * - Residual offset
     - 27 C, input 1.4 to 2.0 V, normal range's code, 30 seeds
     - at most 400 uV
     - 133.6 uV
     - tt sample 9
     - 266.4 uV
     - extracted core
   * - Held offset
     - -40 to 125 C, 3.0 to 3.6 V, normal range's code, 30 seeds
     - at most 1.5 mV
     - 0.3426 mV
     - tt sample 24
     - 1.157 mV
     - extracted core
   * - Range change, settling
     - fast set and cleared after 100 us, 1.4 and 2.0 V, 10 pF
     - at most 10 us
     - 5.579 us
     - ss_hot
     - 4.421 us
     - extracted core
   * - Range change, peak excursion
     - as above
     - at most 50 mV
     - 28.74 mV
     - ff_cold
     - 21.26 mV
     - extracted core
   * - Range change, nodes held
     - added gate and sink source at the end of each stay, buffer and comparator mode
     - at least 1
     - 1
     - tt
     - 0
     - extracted core

The UGF row is missed with 20 pF at the hot corners, and it stands on the
pending list with six recorded attempts: the first cut's three section sizes,
the second cut as chosen, a switched section of Cc and 2.0 times sections.
The phase margin row is met with every load from 10 to 20 pF.

The slow and fast lots (30 seeds at ss_hot and ff_cold) and six crossings of
process, supply, temperature and passives were run once outside CI, and every
row held there too (see the project's record, Crossings and lots). They ran
before the fast range was added and were not run again.

Typical curves
--------------

``make plots`` (``doc/plots.py``) draws these from its own runs in
``build/plots``, named in each caption, with the core extracted. The loop
gain of both ranges, the offset histograms, the held offset and the step
curves ran on 2026-12-26 on commit 9f7ca23, whose circuits are those of the
electrical tables' run. The trim transfer and noise curves ran earlier on
2026-12-26, before the fast range's second cut, and were not run again.

.. figure:: plot_loop_gain.png

   Loop gain at 1.4 V input with 10 pF in the normal range, at tt, ss_hot and
   ff_hot. The lowest phase margin is at ff_hot (58.7 degrees at 1.4 V, 58.4
   at 2.0 V), where the nulling zero sits highest.

.. figure:: plot_trim_transfer.png

   Buffer offset against code at the five corners. The step grows from
   0.240 mV at ff_cold to 0.328 mV at ss_hot, as Id/gm of the pair does.

.. figure:: plot_offset_histograms.png

   Untrimmed offset at code 32 over the 30 transistor seeds, and the residual
   after the trim at 27 C for the first 12 of them, over 10,000 parts of the
   offset model (``make model-mc`` of 2026-12-26, sensitivities from the
   schematic at tt, untrimmed sigma 0.42 mV, worst residual 134 uV).

.. figure:: plot_held_residual.png

   Held offset against temperature at both supplies for the worst five of
   the production bench's first 12 seeds, in the normal range, from the same
   production run as the histograms. The model's 10,000 parts held within
   0.47 mV.

.. figure:: plot_noise.png

   Input-referred noise density. Flicker noise of the pair (about 38% of the
   1 kHz power on each side) and the load (about 11% each) sets the 1 kHz
   figure, as ``model/noise.py`` splits it by role at tt.

.. figure:: plot_step.png

   Response to a 10 mV input step at 1.4 V and 2.0 V at tt. The output
   overshoots by under 0.1% and is within 0.1 mV of its final value 0.110 to
   0.113 us after each edge. The shaded bands are 0.1 mV about each final
   value, and the inset shows the rising edge.

.. figure:: plot_fast_loop_gain.png

   Loop gain in the fast range at 1.4 V input, with 20 pF (solid), 14 pF
   (dash-dot) and 10 pF (dashed), at tt, ss_cold and ff_hot. With 20 pF the
   margin is lowest at ff_hot (59.4 degrees at 1.4 V), where the UGF is 7.27
   MHz. With 10 pF at ss_cold the loop crosses near 18 MHz and keeps 65.8
   degrees, because the shorted part of Rz has moved the nulling zero up
   with gm6.

.. figure:: plot_fast_step.png

   The whole input range as a step, 1.4 to 2.0 V and back, into 20 pF in the
   fast range at tt and ss_hot. The output undershoots by 6 to 14 mV after the
   falling edge and is within 0.1 mV of its final value 0.38 to 0.49 us after
   each edge. The inset shows the rising edge's tail against its final value,
   with the 0.1 mV band.

.. figure:: plot_large_step.png

   The same step in both ranges, the normal range into 10 pF at tt and the
   fast range into 20 pF at tt and ss_hot. In the normal range the falling
   edge undershoots by 211 mV, below the input range, for about 0.1 us,
   because o1 rises to turn the driver off and the class-A sink pulls out down
   until o1 returns. The rising edges overshoot by under 0.3 mV.

Layout
------

.. figure:: core_layout.png

   The core (first stage and trim DAC), 475 x 249 um, drawn by
   ``layout/core.py`` and rendered by ``layout/picture.py``.

.. figure:: trimreg_layout.png

   The trim register after the stock flow, rendered by ``flow/picture.py``.

Not measured
------------

These were not simulated, or only in part, and the reasons are given here so
that nobody takes the table for more than it is.

- Only the core is drawn and extracted. The bias cell, the second stage, the
  test network and the level shifters are simulated as schematics with
  estimated wire loads, and there is no top-level layout, pad ring or ESD.
- Input noise is a .noise estimate. ngspice has no periodic noise analysis and
  its devices are silent in transient, so noise during mode changes or from
  the switches' charge is not covered. The 40 nV/rtHz figure is a stretch goal
  of the specification and is missed (see the table).
- Mismatch was run over 30 fixed seeds at tt for every seed row, and at
  ss_hot for the step. The slow and fast lots were run once over the same 30
  seeds outside CI. The histograms' 10,000 parts come from the model, not
  from transistors.
- The crossings of process against supply, temperature and passives were run
  once outside CI, with nominal devices.
- Long-term drift, ageing, hysteresis after thermal cycling, package stress
  and the effect of the tester's contact resistance are not modelled.
- PSRR and CMRR against frequency, large-signal distortion and the output's
  short-circuit current are not specified and were not measured. The
  settled error over the input range (row follow) includes the DC common-mode
  error.
- The fast range's loop was run in ngspice at 10, 14 and 20 pF. The sizing
  script's loop model, which reads ngspice's margins within 0.67 degrees on
  the same cells, covers every load from 10 to 20 pF in 1 pF steps at the
  five corners. Its noise, comparator mode with fast set, start-up with fast
  set and the crossings were not simulated. Its residual and held offsets
  were read in the production bench's 30 seeds at tt only.
- The register's layout was checked by the flow's own router and timing
  only. It was not run through the PDK's DRC and LVS decks, and it is not
  placed beside the core.
