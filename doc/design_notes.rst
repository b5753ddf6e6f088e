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
outputs jump rail to rail. The drift deck therefore solves each point as an operating point of its
own, at about 1.4 times the cost of the nested sweep (see the drift sweep at ss_cold below). The
code pins are driven from one source, taken modulo 8.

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

Gain margin of A1
-----------------

A1's gain margin stayed near 7 dB whatever its compensation. Its bias current IB1 comes from a
mirror source whose gate is PG, so the output sink, biased from IB1, carried PG straight to A1's
output around the amplifier. Above a few hundred kHz that path outweighed the loop, and the loop
gain flattened at -7 to -9 dB while its phase slid to -180 degrees near 1.6 MHz (stability deck
at tt on the schematic). The sink's gate is now fed through 100 kohm and about 1.3 pF, a pole near
1 MHz, and the gain margin is 16 to 17 dB on the schematic.

The filter's resistor added its own noise, and VREF noise rose by 7 to 9 nV/rtHz. The same total
current was moved from the sink to the tail (tail 4 ib, sink 5/3 ib), because the input pair
runs in weak inversion and its noise falls with its current.

Loop gain by voltage injection alone
------------------------------------

The stability deck broke each loop with a series voltage source alone. Where a gate line's
impedance falls below the amplifier's output impedance the ratio of the two voltages reads high,
and A3's apparent loop gain rose above unity again from 3 to 100 MHz, which gave a gain margin of
-29 dB (ff_hot, schematic). The deck now injects a current at the same point as well, and the
post combines both ratios (Middlebrook's method).

ngspice's control language in the stability deck
------------------------------------------------

A loop over the three amplifiers failed in two ways. ``stability_a$loop.dat`` was read as the
variable ``loop.dat``, and ``alter @vinj$loop[acmag]`` left the source at zero without a message,
so the next expression divided by zero. Vectors of two ``ac`` runs can also not be written by
one ``wrdata``. The deck spells out the three loops and writes each injection to a file of its
own.

Kit parameter check
-------------------

A plain ngspice run of the kit's library stopped at ss with "Pclm is not positive" on the idle
clamps' pfet_01v8 w = 0.42, l = 20, a bin that signoff's own header does not check. The clamps
are w = 0.5, l = 20, and ``make plain`` runs the whole block that way at ss, 1.62 V and -40 C.

Generated cell names in Magic
-----------------------------

The second argument of ``magic::gencell`` names the instance, not the cell. The generated cell
gets the kit's name with a hash, which two blocks drawn in separate Magic runs could share. Each
block script renames its generated cells with its own prefix (``cellname rename``). The pnp is
the kit's own read-only cell and keeps its name.

Layout of the blocks
--------------------

- A1's first extraction showed five LVT devices against three in the schematic. The far gate pads
  of the split input devices sat past the end of their metal1 lines, so one half of each pair had
  a floating gate. The lines were extended.
- Gate pads on a device's centre line hit the middle drain stripe of the two- and four-finger
  devices (metal1 spacing). The pads sit between stripes.
- A metal1 sheet that tied a device's ring to VSS ran over the resistor bars under A1's capacitor
  and would have shorted their terminals to VSS (met1.3b in Magic). That device has straps.
- KLayout flagged rpm.1a between resistor units at pitches of about 1.85 to 2.6 um and at a
  0.8 um gap between rows. The units stand at a 1.8 um pitch with a 0.3 um row gap, where the
  implant merges.
- At the PMOS row's 3.43 um pitch neighbouring guard rings land on each other, so the row shares
  one n-well tied to VDD at the top rail.

VREF noise at 100 kHz
---------------------

The stretch row on VREF noise (300 nV/rtHz at 100 kHz) is missed. Before the attempts below the
noise bench gave 354 nV/rtHz at tt and 370 at ff_hot on the schematic. ngspice's noise
contributions at 100 kHz (tt, schematic) put A1's input pair first, then R1, the degeneration
resistor of the D2 source, D1 and the other mirror resistors, then A2's output sink and bias
mirror. Each attempt was simulated with ``signoff sim`` on the schematic at ff_hot, the worst
corner.

1. A1's current was moved from its output sink into its tail (6 uA instead of 4 uA), with the
   same total. 370 to 355 nV/rtHz at ff_hot, and 341 at tt. Kept.
2. A2's output sink was fed through an RC filter like A1's, to stop the bias mirror's noise on
   IB2 reaching CG. 355 to 367 nV/rtHz: the filter resistor adds more than it removes. Not kept.
3. A1's tail was doubled to 12 uA with the Miller capacitor doubled to keep the crossover. 331
   nV/rtHz, with VREF 4 mV lower and 6 uA more supply current. Not kept, since it does not reach
   the row and costs a third of the supply margin.

What remains is set by the core's own currents of about 1.5 uA a branch: R1, the diodes and
the mirror's degeneration resistors scale as one over the square root of the current. Meeting
300 nV/rtHz needs all core currents raised by about 1.5 with every resistor scaled down to match,
which takes the supply current close to its 45 uA limit. With the core extracted the row reads
320.6 to 356.1 nV/rtHz (sign-off runs named in the README). The row is printed as missed and
gates nothing.

Model block simulations with closed loops
-----------------------------------------

The first block deck of the model bench held the diodes, the resistors, both mirror halves and
the bias branch in one netlist, with A1, A2 and A3 replaced by behavioural sources of high gain.
At -40 C every operating point failed gmin and source stepping and left NaN on every node, and
the points that did converge took about 0.9 s each, 2.5 minutes for the deck (tt, schematic
cells). The blocks are now three decks. The core has no loop at all: D1 and D2 are fed by
current sources, and the control loop sets that current to the fixed point dvbe/R1 at code 100 in
four operating points per temperature. The mirror and bias decks sweep the gate in a nested
``.dc`` with temperature outside, and the fit reads each ratio where the swept copy carries the
core's current. The three decks take about 4 s together.

Unknown trim in Icarus
----------------------

The first model gave NaN at every temperature with EN high and a known trim code. Icarus
Verilog 13.0 returned true for ``$isunknown`` of a concatenation of three one-bit ports. The model
tests the reduction XOR of the code against ``1'bx`` instead, and its testbench checks both a
known code and one with an x bit.

Model level against the circuit
-------------------------------

The model omits the amplifiers' offsets and finite gain, and takes its resistor values from the
schematic cells. At tt it reads on average 0.26 mV above the circuit with a schematic core (0.32 mV
largest distance) and 0.64 mV above it with the core extracted (0.79 mV largest distance), from
``signoff sim signoff/halfvolt.toml model --corner tt`` with ``--schematic`` and the sign-off run.
The extracted core's lower VREF is the larger part, and both lie within the 2 mV of
model_agreement.

Mismatch switched off inside the core's cells
---------------------------------------------

``make split`` switches the kit's mismatch off cell by cell with ``.param MC_MM_SWITCH=0`` after
the ``.subckt`` line. For the cells of hv_core every run then stopped with a formula error on
``mc_mm_switch`` (``signoff sim`` of the powerup bench at ss_cold on the schematic, 2026-12-25).
signoff drops the deck's own copies of the library cells but not of hv_core's five cells, which
``benches/dut.inc`` includes again; ngspice ignores such a second definition, but not cleanly once
it holds a ``.param``. ``scripts/mismatch_copy.tcl`` leaves those includes out of each copy's
``dut.inc``, for the cells that it changes.

Drift sweep off the power-up state at ss_cold
---------------------------------------------

The drift bench swept the code inside the temperature in one nested ``.dc``. At ss_cold, -25 C,
gmin and source stepping failed at code 110 and ngspice fell back to its transient operating
point, and from then on the sweep carried a state that no power-up reaches: code 100 read 0.50 to
0.70 mV under the power-ups from -20 C on, code 000 0.34 to 0.55 mV under them, and the bench
printed 14.7 ppm/C for code 100 where power-ups at all 208 points give 24.4 ppm/C. On mismatch
samples the same sweep met points at the zero state or near 1 V on codes that were not the
flattest, and each such sample printed the failing figure although its chosen curve was right.
The confirming power-ups at -40 and 85 C were checked within 1 mV, which let the 0.7 mV through.

Four arrangements were compared with those 208 power-ups at ss_cold, core extracted (scratch
decks on the netlist of ``signoff sim signoff/halfvolt.toml drift --corner ss_cold``,
2026-12-25):

1. The nested sweep with a ``reset`` before each temperature: only the -25 C row was off, by
   0.03 to 0.34 mV at the codes solved after the fallback.
2. Each code swept over temperature after a ``reset``: codes 110 and 111 fell back to the zero
   state at -25 C and stayed 0.4 to 6.7 mV low up to 85 C.
3. Every point as a separate ``op``: 206 points within 1 uV of the power-ups, and the two points
   where ngspice fell back (codes 110 and 111 at -25 C) at the zero state.
4. A 60 us power-up at every point: right by construction, but 304 s of CPU at tt against 144 s
   for separate operating points.

The bench now solves every point as a separate operating point, and solves a point again by a
power-up when its VREF lies more than 10% from that of a first power-up at code 100 and the
corner's temperature, or D1 carries under 0.5 uA.
The flattest code is confirmed by power-ups at -40, 25 and 85 C within 0.1 mV. A code whose
power-ups disagree is set aside for the next flattest, and a power-up outside the working state,
in the sweep or among the confirmations, fails the sample. At ss_cold the bench now gives
24.4 ppm/C at code 100, and a run takes 150 s of CPU against 108 s before (both runs made side by
side on the same machine).

On six mismatch samples at ss_cold (``signoff sim signoff/halfvolt.toml drift --corner ss_cold
--samples 6``, core extracted) the earlier bench failed two: sample 4 had the zero state at code
100, -40 C, and sample 6 968 mV at code 010, -15 C, and neither code was the one it chose. The
present bench solved 1 to 11 points a sample again by power-ups and gives 13.5 to 20.6 ppm/C on
all six. Every point of sample 4 lies within 1 uV of 208 power-ups of that sample, where the
earlier sweep's points were up to 25 mV off, and its flattest code is 100 at 15.2 ppm/C, not 011.
