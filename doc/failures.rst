Design failures
===============

Each entry gives what failed, why, and what changed.

Positive feedback on the first closed loop
------------------------------------------

The first operating point railed the output at 3.29 V. The feedback input was
on the pair device whose drain feeds the output side of the mirror, and with a
PMOS common-source second stage that input is non-inverting overall. The pair's
gates were swapped, so ``inp`` drives the output-side device (``xm2``) and
``inn`` the mirror side (``xm1``).

Bias node pulled below ground
-----------------------------

With the bias diode's drain tied to ``nbias`` through a 1e-12 ohm resistor,
ngspice converged to ``nbias`` at -0.3 V with every branch off. The resistor
was replaced by a 10 kohm rppd (``xrb``), which carries no DC current and
filters the bench current's noise out of ``nbias``.

Comparator pin pulled the output into the bridge
------------------------------------------------

The tout switch was first driven from cmp. The tester pin's 20 pF, sitting at
0 V, pulled the output down to 0.56 V while fb was still closing, and the dip
reached inp through the short switch: 213 uA into the bridge's source. The tout
switch now follows the short switch's own enable, so it connects only after fb
has opened.

Charge kick into inp
--------------------

Fast switch-gate edges put a 35 uA kick into the bridge's source at each mode
change. The gate drivers are 0.3 um by 3 um devices, which give edges of about
10 ns and a kick of 11 to 18 uA at the five corners.

Thin level-shifter margin
-------------------------

The first latch flipped at dvdd = 0.86 V at ss_cold, 0.22 V below the 1.08 V
supply. The pull-downs went from 2 um to 4 um wide and the latch PMOS from
1 um to 2 um long, so it flips at 0.78 V.

No operating point with a cross-coupled break-before-make
----------------------------------------------------------

The first test network built its non-overlapping enables from cross-coupled
NOR gates, each waiting on the other's delayed enable. ngspice found no
operating point for the whole amplifier (Newton, gmin and source stepping all
failed and the transient fallback stopped). The enables are now feed-forward:
each switch closes once cmp and a delayed copy of it agree, and opens as soon
as cmp moves. The gap is 125 to 148 ns at the five corners.

dvdd detector with hysteresis
-----------------------------

A hysteresis PMOS first held the hold signal until dvdd reached 1.17 V, above
dvdd at ss_cold. An NMOS assist fixed the level, but its feedback loop and a
stack of four weak PMOS left operating points with NaN at some codes. The
detector is now a single weak PMOS against an NMOS sense, with no feedback. It
releases at 0.72 V at tt and 0.78 V at ss_cold, and dvdd only crosses the
threshold on its ramps.

DAC reference cascode in triode
-------------------------------

The headroom bench found the cascode of the DAC's diode with 11 to 14 mV of
Vds at every corner. A diode taken from the cascode's drain needs its cascode
gate about a volt lower than the units' cascodes, and ncas serves the units.
The cascode was removed. The units still see a steady Vds through their own
cascodes, and the diode's lower Vds costs a fraction of a percent of Iu.

Load cascode squeezed at ff_hot
-------------------------------

At ff_hot the driver's Vsg fell to 0.67 V, so o1 rose to 2.93 V and the load
cascode on the output side kept only 6 to 11 mV above Vdsat. The driver's
overdrive went from 0.22 V to 0.30 V, and the sizing script now holds this
margin at every corner as a constraint.

Phase margin lost to the pair and the mirror
--------------------------------------------

With a 4 um long pair and a 6 um long load (for flicker noise) the loop had
43 degrees at tt and 39.5 at ff_cold, against the script's 61 and 64. The load
gates put the mirror pole near 6 MHz, and the large pair loaded the input. The
lengths went to 3 um and 4 um, Rz rose to 3/gm6 so that the zero lands near
the output pole, and the script's loop model gained the mirror doublet, the
input pole and the pole of Rz with the o1 node. The script still reads up to
6.5 degrees high, and its phase budget of 67 degrees at every corner covers
that.

Phase margin at ff_hot
----------------------

The first resized design held 63.5 degrees at ff_cold, where the script
checked, and only 54.5 at ff_hot, under the 55-degree row. The nulling zero
moves up at ff_hot, where Rz is at its bcs low and gm6 is hot. The script now
checks the phase margin at every corner, and Rz is 3/gm6.

Trim step above the script's prediction
---------------------------------------

The trim bench read the step 3.6% above the script at ss_hot (0.351 against
0.339 mV). Iu is 4% above Ipair/1024 in the amplifier, because the DAC's
reference unit and its PMOS mirror run at a larger Vds than the tail and the
fitted lambda underrates this. The script now carries a 4% model error in the
step constraint, which moved the step at ss_hot to 0.33 mV.

Load cascode gm 3.6% off
------------------------

The sizing test found the PMOS load cascode's gm 3.6% below the script at tt.
The script gave it the load's current, but the DAC's current leaves at the fold
node, so the cascode carries only the pair's. It now sizes the cascode at Id.

Operating points at tight tolerances
------------------------------------

With reltol 1e-6 the amplifier's operating point failed Newton, gmin and
source stepping, and at some codes the transient fallback failed too. A DC
sweep of the code fell back to a transient at every point. The trim bench now
steps through the 64 codes in one transient and reads each window's end, which
agrees with converged operating points to the nanovolt and takes 35 s. The
production bench runs its operating points at reltol 1e-4, where converged
offsets agree with tighter runs within a microvolt.

Production operating points lost in the dvdd detector
-----------------------------------------------------

In the first whole sign-off run the production bench stopped for 8 of its 30
seeds: an operating point in buffer mode, after a temperature or supply change,
ended in 'timestep too small' with ngspice naming the detector's sense node.
Replacing the detector by a resistor moved the name to the next node in order
and did not cure it, so the node named was only the first that failed Newton's
test. The residual and held readings were then made transients: each started
from a comparator-mode operating point (which converged for every seed), left
comparator mode at 5 us as the tester does, and stepped the supply and input
through their conditions in 60 us windows, reading each window's end.

Those transients spent about 60% of their time steps in the 5 us after
leaving comparator mode (1245 of 2050 at 125 C). Each run now starts from a
buffer-mode operating point of its own deck, with the detector's nodeset,
which converged through gmin stepping for all 150 runs of the 30 seeds at tt,
and a fallback to a transient operating point is refused. The windows are
30 us, read at 15 and 28 us, and a window whose two readings differ by more
than 1 uV is refused.

Step control on the mode change
-------------------------------

Those transients, at reltol 1e-4, stopped with 'timestep too small' at the
mode change for 10 of the first 19 seeds, each just after the delayed copy of
cmp closed the feedback switch onto the railed output. Trapezoidal
integration and a 20 ns step limit each rescued some seeds and lost others.
The decision bench's tolerances (reltol 1e-6, vntol 1e-9, abstol 1e-14) ran all
56 runs of those 19 seeds, each in about 10 s, and the settled offsets agree
with the reltol 1e-4 runs that did finish to every printed digit.

Start-up and follower operating points
--------------------------------------

The start-up bench failed at ff_cold and the follower bench failed its
operating point at ss_cold in the first whole run. Start-up stalled in Newton
during power-up with the default abstol of 1 pA; the detector's weak devices
carry nanoamps, and with abstol at 0.1 nA for every simulation the bench runs
at all five corners. The follower bench ran at reltol 1e-5 and vntol 10 nV,
tighter than its sub-millivolt error needs, and now runs at reltol 1e-4 and
vntol 0.1 uV.

Start-up with dvdd first
------------------------

The first whole run of the ``startup_reverse`` bench stopped at ss_cold and
ff_cold with 'timestep too small' near 108 us, on the vdd ramp. The buffer
error at the other three corners was 0.14 to 0.17 mV. At the decision bench's
tolerances (reltol 1e-6, vntol 1e-9, abstol 1e-14) all five corners finish,
with 0.12 to 0.17 mV.

Operating points by transient fallback
--------------------------------------

The sign-off noted that the trim, supply and step benches reached their first
operating point only through ngspice's transient fallback, at tt and at
ss_cold, which left the trim bench's start 22 uV from the converged point.
Newton from ground failed, and so did gmin and source stepping. A nodeset of
out and inn at the input level lets Newton converge at tt in all three, and
the step bench, where reltol 1e-5 still failed, now runs at 1e-4 with the same
overshoot. In the CI run of 2026-12-25 the trim bench still fell back at
ss_cold and for 9 of its 30 seeds. Its windows drifted by at most 1.6 uV over
their last fifth in those runs (``settle_uv``), against a 0.26 mV step, so the
fallback start does not reach the offsets it reads.

First DRC run of the drawn core
-------------------------------

The first GDS of the core matched its schematic but failed four DRC rules.
The well around the top and bottom ntap rows enclosed them by 0.5 um, and
under thick oxide NW.e1 asks for 0.62 um. The PCells' own ThickGateOx ended
0.03 um past the bottom ptap's active (TGO.a wants 0.27 um). The Metal2 pads
at the tie vias and the Metal3 columns of ports with a single connection
were one via landing (0.29 um square), below the 0.144 um² minimum area of
M2.d and M3.d. The well now encloses the ties by 0.72 um, one ThickGateOx
rectangle covers the whole core and reaches 0.77 um past its outermost
shapes, and short pads and
columns are stretched to the minimum area. Stretching them first put Metal2
off the 5 nm grid, so the script now snaps every box it draws.

Bridge kick hidden by the block bench
-------------------------------------

The testnet bench loads inn and inp with 0.5 pF each, and its kick of 15 to 24
uA met the 50 uA row. On the whole amplifier, leaving comparator mode with the
output at a rail, the fb switch closed in about 10 ns onto the railed output,
inn jumped by up to 1.9 V, and the pair's gate capacitance carried the step
into inp. The bridge's source took 63 to 104 uA at the five corners, the most
at ff_cold. The closing edges of fb now come from a quarter-unit bias current
(0.25 uA from nbias or ptrack) into 250 fF, about 1 V/us, and the opening
edges keep their drivers. The p switch starts to conduct while the ramp is
slow, and the loop pulls the output in through the weak switch before inn can
move quickly. The kick bench runs the whole amplifier and now feeds the
bridge_kick row. It reads 8.2 to 21.4 uA at the five corners, and most of that
comes from the short switch opening.

Short fb drivers and the operating point
----------------------------------------

The first ramp used 0.5 uA into 490 fF, with the opening drivers shortened to
0.45 um and 0.4 um to keep the opening edges near 5 ns. The amplifier's
operating point then failed Newton, gmin and source stepping, and the supply
bench's transient fallback stopped with 'timestep too small' in the dvdd
detector. The old network with only its drivers shortened failed the same way,
while the old 3 um drivers with the ramp's current sources and capacitors
converged under gmin stepping. The drivers are back at 3 um and the ramp runs
at 0.25 uA into 250 fF. The opening edges, now about 70 ns at tt, cut the
entry gap at ff_cold to 35 ns, so the break-before-make capacitor went from
290 fF to 600 fF, and the gap is now 107 ns there.

Monitor loading the bias
------------------------

In monitor mode the atest switch tied nbias to the tester's 1 Mohm, which drew
about 0.8 uA through the bias cell's 10 kohm filter. At tt nbias fell 10.1 mV,
the supply current fell 7.4%, and atest read 1.35% below the unloaded nbias.
The pin now reads a replica of the bias diode in the test network, fed by ten
ptrack units (10 uA) in every mode, so the pin's current no longer comes out
of nbias and the supply current stays the same. A replica of ten diode units
read 0.77% low at tt, because the pin takes 8% of its current. With 9.5 units
it reads within 0.46% at the five corners. It is set for the tester's 1 Mohm,
and an open pin reads 1.4% high. The replica's 10 uA needs about 2 us to charge
the pin's 20 pF, which the testnet bench first missed. Read 1.9 us after the
switch closed, atest was still 26 mV low.

Decision time at ss_cold with the extracted core
------------------------------------------------

The first whole run with the drawn core read a decision time of 3150 us at
ss_cold, over the 3 ms wait, while the rising edge took only 967 us. The
servo's operating point had converged only by ngspice's transient fallback,
and it put the balance 13 uV off (114.3 against 127.7 uV), so one edge saw
about 35 uV of overdrive and the other about 10 uV. A nodeset at the balance
point did not help. The bench now settles the servo in a 100 us transient
after the operating point and takes the offset from its end, and the two
edges read 1454 and 1471 us at ss_cold.

Register in the loop through d_cosim
------------------------------------

The first loop bench shifted every bit twice. Its adc_bridge had a low and a
high threshold, so each sclk edge passed through x, and Verilog counts both
0 to x and x to 1 as rising edges. The bridge now has one threshold at dvdd/2.
A reset held low from time zero also never reached the RTL, because the
bridge starts its inputs at 0 and sees no falling edge, so the bench's reset
falls at 20 ns. With the compiled register missing, ngspice hung instead of
failing, so the deck compiles it first and quits with an error if that fails.

Code 32 in comparator mode
--------------------------

At code 32 with cmp set, the comparator sees the buffer offset halfway
between codes 31 and 32, which is only 3.7 to 5.2 uV for nominal devices at the
five corners. tout then drifts at about 0.2 V/ms and does not reach a rail
within the 3 ms wait, so the loop bench cannot judge code 32 by a rail. It
judges code 32 by the side of the buffer-mode output that tout ends on, and
loads codes 33 and 31, a whole step either side, which must reach their
rails.

Resistor body warnings in the logs
----------------------------------

Many runs printed "V(i1,c) voltage is greater than specified by vmax" (or
``i2``) for ``xbias.xrb`` and ``xstage2.xrz``, whose body terminals sit at
vss. The kit's rppd is an r3_cmc model, which prints this when a resistor end
sits more than ``vmax`` from the body. The kit's model card sets no ``vmax``,
so the model's own default of 9.9e9 V applies. A probe deck with one rppd
(2 um by 36 um, body at ground) printed nothing with both ends at 0.1 to 1e8 V
and printed the warning with them at 1e10 V. In the testnet bench at tt all 84
warning lines come during the first Newton attempt of an operating point,
before ngspice gives it up and starts gmin stepping. So they come from
iterates far from any solution, which ngspice discards, and no figure is
affected. The body at vss is how the kit's own rppd symbol ties it
(``body=sub!``), so the netlists stay as they are. Note that this check can
never flag a real over-voltage on a 3.6 V supply, so its lines in a log say
nothing about the circuit.

Gray-order trim drivers as pulse sources
----------------------------------------

The trim bench first stepped its codes in Gray order with each driver written
as a pulse source of period 8 to 256 us. On seeds 2 and 3 at tt ngspice
stopped with "timestep too small" right after the breakpoint at 72 us, at any
step size, while the same codes at 3 us a window ran through. The cause was
not isolated. The drivers are now PWL sources with every edge listed, and all
60 seeds (tt and ss_hot) and the five corners ran through.

Decision bench past its time-out
--------------------------------

The decision bench at ff_hot ran 23 minutes, and past signoff's 30-minute
time-out on a slower machine. At abstol 1e-14 Newton could not settle the
device currents where the output does not move: the servo's 100 us alone took
14,642 time points at about 27 iterations each, 543 s of CPU. At abstol 1e-12,
a ten-thousandth of the 11 nA that 23 uV of overdrive drives into the Miller
capacitor at tt, ff_hot takes 12 s of CPU and each edge's time moved by at
most 0.4 us at the five corners (1939.03 us at ss_hot, against 1939.18).

Kick bench step control
-----------------------

The kick bench ran at a 2 ns step limit, 63,000 time points and about 280 s of
CPU a corner. At reltol 1e-4, 18 of 109 trial runs at step limits from 18 to
400 ns ended in 'timestep too small' within 3.4 us of a mode change (the
delayed copy of cmp switching, or fb closing), with no trend in the limit.
At reltol 1e-5, vntol 1e-8 and abstol 1e-12 the truncation error sets the
steps through the mode changes and a 200 ns limit serves the quiet stretches,
about 9,000 points and 60 to 73 s. All 36 runs of these settings and their
neighbours (limits 180 to 300 ns, vntol 1e-7 with abstol 1e-11, trtol 14)
finished, every peak within 2% of the 2 ns run's, while trtol 28 failed 3 of
15. The 2 ns run had also read a narrow exit kick of a stand-in 4.5% low.

Fast range sections sized by the loop model alone
-------------------------------------------------

The first fast range had driver and sink sections of 1.4 times the first ones,
with Cc and Rz as they are. The loop model gave at least 8.6 MHz and 67 deg
with 20 pF, but the fast_openloop bench read 14.4 MHz and 55.8 deg with 20 pF
at tt, and 20.5 MHz and 49.5 deg with 10 pF. The model leaves out the fold
nodes and the pair drains. Their lag is about 9 deg at the normal range's
6.9 MHz (ff_hot), but it grows steeply above 10 MHz, where the fast range's
UGF sits. Smaller sections were then run at ss_cold and ff_hot (extracted
core, the deck's figures kept in ``doc/attempts/``):

.. list-table::
   :header-rows: 1

   * - Added section
     - Worst UGF (ff_hot, 20 pF)
     - Worst PM (ss_cold, 10 pF)
     - PM at ss_cold, 20 pF
   * - 1.0 times (9 fingers)
     - 8.16 MHz
     - 36.7 deg
     - 50.0 deg
   * - 0.7 times
     - 7.40 MHz
     - 43.5 deg
     - 52.5 deg
   * - 0.5 times
     - 6.85 MHz
     - 48.2 deg
     - 55.8 deg
   * - 0.44 times (4 fingers, kept)
     - 6.66 MHz
     - 49.9 deg
     - 58.7 deg

More section lifts the UGF at the hot corners and pushes it with 10 pF at
ss_cold (about 20 MHz) further into that lag, so no section meets both the
8 MHz and the 55 deg rows while Cc, Rz and the core stay as they are. The
sizing script now puts one pole near 45 MHz in the fast range's loop, which
accounts for the normal range's measured margin at ff_hot, and takes the
section with the best worst-case phase margin. Both rows stay on the pending
list with their figures.

What would meet them lies outside this range's plan. At the hot corners the
loop reaches 8 MHz only through the nulling zero's lift, because gm1/Cc is
about 6.5 MHz at ss_hot (pair gm near 400 uS, Cc 9.8 pF), and the same lift
carries the 10 pF loop at ss_cold to about 19 MHz. A run with the 1.0 times
section and Rz halved, as a stand-in for switching part of Rz, showed the
other side (fast_openloop at ss_cold and ff_hot, 2026-12-26, not kept): 63.9
to 76.8 deg at ss_cold, but 6.0 MHz and 44.9 deg with 20 pF at ff_hot. The
8 MHz row needs a larger gm1/Cc in the fast range, that is a smaller Cc or
more pair current, and the plan keeps both as they are (Cc is not switched
and the core is not touched).

Added driver switched at its source loads o1 in the normal range
----------------------------------------------------------------

With the 1.4 times section, the normal range's phase margin at ff_hot fell
from 58.24 to 56.03 deg. The added driver is in cutoff there, but its gate
still holds 164 fF of depletion charge on o1 (the operating point's cgg). A
gate switch that ties the added gate to vdd in the normal range cost nothing
there (58.31 deg), but its resistance in series with the gate cost 4 to 6 deg
in the fast range, where the margin is shortest. The source switch was kept
with the smaller section of 4 fingers, which costs the normal range 0.7 deg
(57.57 deg at ff_hot).

Trim bench seed lost to the transient operating point
-----------------------------------------------------

The first CI run with the fast range's sections and the ninth shifter lost
seed 15 of the trim bench at tt. Newton, gmin stepping and source stepping
all failed, and then ngspice's transient operating point stopped on
'timestep too small' at the dvdd detector's nodes. The detector's nodeset of
the production bench moved the failure to seed 7. The trim deck now sets
``optran 1 1 1 10n 20u 0``, steps of 10 ns over 20 us in place of the default
100 ns over 10 us, and the transient operating point finished for both seeds,
with their windows settled within 0.34 uV.

Added sections' sources floating with the output near a rail
------------------------------------------------------------

The same CI run lost more operating points: production's buffer point at
-40 C for one seed, held_edge's comparator point at ss_cold, and the model
bench's check that a second point from the first one's nodes gives the same
offset (13 uV apart for one seed). The sources s6f and s7f were held at out
by one PMOS each. In comparator mode out sits at a rail, and near vss a PMOS
cannot pass it, and at -40 C with out at 1.4 V its body effect left it barely
on, so the sources floated. Each hold is now a transmission gate (an NMOS on
fastvb beside the PMOS on fastv). The three cases then ran through (held_edge
at ss_cold 1.3879 mV, production seeds 1 to 8, model seeds 1 to 7 within
8.6 uV), and the decision deck, which had stage 2's old ports, ran at tt.

The next CI run showed the price of full-size NMOS halves (1 um by 0.45 um).
On every range change they conducted against the source switches while the
enables crossed, and the output moved by 54 to 93 mV (range_change_peak at
all five corners, 92.6 mV at ff_hot). At 0.3 um by 4 um they still hold the
sources with out near vss, and the peak at ff_hot fell to 26.2 mV.

Model bench stalled on a full pipe
----------------------------------

With the fast range's devices, the model bench at tt sat for minutes with
both ngspice and the script asleep, each blocked writing to the other. The
pipe session wrote a whole command before reading any reply, and once the
model's commands to read every device's deviations passed the pipe's buffer,
ngspice stopped reading while its own output pipe was full. The session now
writes a long command in 4 kB pieces while it reads the reply, and the model
bench at tt finished in 55 s of CPU.

Sizing optimiser stopped short on another host
----------------------------------------------

On this host ``sizing/size.py`` no longer gave the committed sizes: its second
pass ended at m = 1.617 in place of 1.325, with every normal-range size of
stage 2 changed. The error is flat near its minimum, and SLSQP with
``ftol = 1e-10`` stopped short of it from both low starts, at a point that
depends on the host's floating point. With ``ftol = 1e-14`` all three starts
tried ended at m = 1.32527 (error 0.0852781). V5 barely moves the error while
the gain is above its target, so starts also end level at different V5. Each
pass now starts from the last pass's design too, and of the results level to
the seventh digit keeps the one nearest it, which gives the committed sizes
again (V1 0.1317 V, V5 0.18 V, m 1.325).

Gate-switched added driver kicked the output at range changes
-------------------------------------------------------------

The second cut switches the added driver at its gate. With a pull-up of
1 um by 0.45 um, source holds of the same size and the enables ramped over
1 us, range_change at tt read peaks of 182 mV into the fast range. While the
gate switch turned on, the pull-up was still on and drove o1 through it with
hundreds of uA, far more than stage 1 can sink. A pull-up of 0.3 um by 10 um
and holds of 0.3 um by 4 um took the peak to 43.6 mV. What was left is a
skew. The added sink turns on once fastv passes about 0.7 V, a fifth of its
ramp, and the gate switch's PMOS half only once fastvb has fallen below o1 by
a threshold, past half of its ramp, so for a while the added sink pulls
148 uA that no driver matches. Ramps of about 3 us (the inverters' lengths
tripled) let the loop follow, and range_change read 19.6 mV at tt and
28.7 mV worst (ff_cold) over the five corners, settling within 5.6 us.

Ramped enables and the first cut's holds
----------------------------------------

With fastv and fastvb ramped over 1 us and the first cut's stage 2, the
1 um by 0.45 um PMOS holds stayed on while the source switches turned on, and
the output moved by 288 mV at tt into the fast range. The same weakening
(0.3 um by 4 um) took it to 14.5 mV in a copy; the second cut keeps only the
sink's source hold, at that size.

Ramp inverters alone on the switch gates
----------------------------------------

Long-L inverters driving only the switch gates made the headroom bench's
operating point on the flat core end in NaN at some sizes and pass at sizes
7% either side. A cmim on each enable now sets most of the ramp, so the
inverters could be several times stronger, and the operating point converges.

Fast enables behind vdd at power-up
-----------------------------------

With 3 us ramps, fastvb reached only 2.12 V at 10 us, the end of the lvlshift
bench's vdd ramp, at ss_hot (2.7 V is the bound), and shifter_hold read 0 at
ss_cold and ss_hot. The fast channel ramps by design, so the bench now judges
its hold from 25 us, after about twice its slowest ramp, and every other
channel from 10 us as before.

Benches that a slip passed
--------------------------

The lvlshift bench drove six shifter inputs from one source, so a swap between
two of them passed, and it averaged the static current only in the reset
word, where a leaking hold device draws nothing. range_change checked the
sections' nodes only in buffer mode, where the PMOS halves of the holds work
alone, so a wrongly gated NMOS half passed. fast_step printed the drift of its
final values but did not judge it, so a slow tail passed fast_settle. Each
bench now covers its case (design review, G1 to G4 and E4).

Fast range loop deck on the schematic core at ss_cold
-----------------------------------------------------

In the sizing script's run of fast_openloop on the schematic cells, Newton,
gmin stepping and source stepping found no operating point at ss_cold in the
fast range, and ngspice's transient start with its default steps failed for
two of the twelve analyses. The failed case then printed the previous case's
UGF and margin, because its measures failed and the printed vectors kept
their old values. The deck now starts Newton at the input level with the dvdd
detector near ground, runs the transient start at 10 ns steps over 20 us
(``optran``), which finished for all twelve, deletes every plot before each
case, and stops when a case measures no crossing. The extracted core's runs
found their points by Newton alone and read the same figures.

Production's nodesets in one deck for both ranges
-------------------------------------------------

Starting the fast range's held transients from the normal range's node
voltages sent their operating points back to gmin stepping, because the ninth
level shifter's latch sat on the other rail in those nodesets. Dropping the
nodes that the range change moves still left 2 of 10 points falling back on
seed 2. Production now takes one buffer-mode point in each range and runs
each range from its own nodesets.
