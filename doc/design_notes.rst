Design notes
============

Each failure met while the first whole circuit was built, with its cause and fix.

Operating points after a transient
----------------------------------

The drift, ibias, noise and stability decks power the block up in a transient and then solve
operating points. A ``.dc`` sweep run straight after the transient settled in a second state with
VREF near 440 to 470 mV and D1 at 0.9 uA, although a lone ``op`` at the same temperature found the
right one (ngspice runs of the drift deck at tt on the schematic, 2026-12-25). Every such deck now issues ``reset`` between the transient and the operating point, and
the zero-state guard stays in place behind it.

Temperature sweeps re-solve every point
---------------------------------------

ngspice solves each point of a ``.dc`` over temperature from scratch, and in a nested sweep with
temperature outside it solves every inner point from scratch too, each with gmin stepping (about
0.6 s a point). Trim codes cannot follow one another by continuation either, because the decoder's
outputs jump rail to rail. The drift deck therefore sweeps the code inside the temperature (code 4
first at each temperature, where the node sets hold) and costs about 2 minutes a run. The code pins
are driven from one swept source, taken modulo 8.

Trapezoidal integration fakes currents
--------------------------------------

With ngspice's default trapezoidal method the trim and enable decks showed tap and supply currents
of up to 0.3 uA that ring for microseconds after each step (scratch runs of the trim and enable
cells on the schematic, 2026-12-25). The benches use ``method=gear``.

Long nfet stacks at ss_cold
---------------------------

Stacks of nfet_01v8 with l = 20 um failed their operating point at ss, -40 C. The start-up's
sense pull-down uses l = 15 um.

Amplifier outputs at start-up
-----------------------------

Without bias current A1's output device was left on at power-up and sourced the start-up's sink
current, so the core never started. Both amplifiers carry an idle clamp driven from their bias
input, which holds the output device off until IB flows and draws nothing after. A2 ties its first
stage to the load diode rather than to VDD, so CG does not wait for the Miller capacitor to
discharge.

Trim centre
-----------

The first ladder put the flattest curve at code 3 (011), with code 100 at 506.5 mV at tt
(drift deck run by ngspice on the schematic, 2026-12-25). One fine step was moved below tap 7, so
code 100 now has R1 = 5.125 units. In the sign-off run recorded in the README it is the flattest
code at every corner and sits at 500.7 mV at tt (schematic).

Loop gain of A2
---------------

A2's loop gain is 94 dB with a dominant pole near 6 Hz, so a sweep from 10 Hz started at -59
degrees and the phase-margin measurement refused it as a sign error. The stability deck sweeps
from 10 mHz.
