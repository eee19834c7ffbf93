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
