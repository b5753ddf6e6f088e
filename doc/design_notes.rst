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
which takes the supply current close to its 45 uA limit. With the core extracted the row read
320.6 to 356.1 nV/rtHz in the sign-off runs before the output modes were added.

Those attempts left out the output node itself. VREF is the top of a string of 151 kohm fed by
current sources, and no loop closes through it, so a capacitor there sets a pole that nothing else
depends on. C_F, 9.9 pF of MIM plates over the resistor array, puts that pole near 70 kHz with the
5 pF load, and the row now reads 178.1 to 244.8 nV/rtHz with VSEL low (sign-off run of
2026-12-25, core extracted). C_F is held near 10 pF because the 0.9 V mode's start-up grows with it
(37.7 us at ss_cold against the 50 us row).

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

Working state of the 0.9 V mode
-------------------------------

With VSEL high the first power-up of the new string printed a settling time of 1e6 us at every
corner, although VREF had settled at 899.1 mV at tt (``signoff sim signoff/halfvolt.toml powerup
--at vsel=1 --schematic``). The benches' guard against the zero-current state read the VREF pin
and expected 450 to 550 mV. Every deck now writes the string's 0.5 V tap, VR05, a net of
halfvolt_open, as the column ``tap``, and the guard reads it in both modes. A select gate that
fails to pass its node is still caught, by the VREF rows of each mode.

Parameters of the model's circuit deck
--------------------------------------

The model bench's comparison in the 0.9 V mode first read 399.6 mV of error at tt, because the
circuit stayed at 500 mV (``signoff sim signoff/halfvolt.toml model --schematic``). signoff
passes a row's ``at = {vsel = 1}`` to a command bench in its header, and the circuit deck included
``benches/drives.inc`` after the header, whose ``.param vsel=0`` then won, as ngspice keeps the
last definition. The deck includes the drives first.

Bare-pin runs of the datasheet
------------------------------

The datasheet gives noise and supply rejection also with no load on VREF. A ``.if (load == 1)``
around the bench's load in ``benches/drives.inc`` made ngspice stop on undefined parameters of
the kit's MOS models (``crdlm2`` and others) in every deck. The load now hangs on VREF through a
1 ohm resistor, ``rload``, which the bare-pin runs set to 1e15 ohm with ``--at rload=1e15``.

Port pin of a net with a jog
----------------------------

The first extraction of the redrawn core showed port A without D1's emitter, A1's input or the
mirror's drain. A net that turns into the corridor beside the filter plates had its pin labelled
at the corridor's x, where none of A reaches the bottom edge. The pin is now placed on the tap's
own riser before the turn.

Oscillation below the supply range at the cold corners
------------------------------------------------------

With VDD held at 1.31 to 1.36 V at ss_cold, VREF oscillated with a 14 us period and up to 236 mV
peak to peak, on the way up and on the way down (lowsupply bench, ``signoff sim
signoff/halfvolt.toml lowsupply --corner ss_cold``, core extracted, 2026-12-25, before the fix). The
loop is A1's. Its output PG must sit at VDD less a mirror unit's gate drive and degeneration, about
VDD - 1.29 V there, so at 1.33 V it is within 40 mV of VSS and A1's output sink runs in triode. The
output stage's gain and with it the Miller splitting collapse, and A1's bias current, which comes
from PG through IB1, turns the sink and the tail into a second path round the loop. The stability
bench with its supply set by ``--at vdd`` at ss_cold (core extracted) gives A1 a phase margin of 37,
-13, 2, 49 and 69 degrees at 1.30, 1.33, 1.36, 1.40 and 1.45 V, and a gain margin of 2.8, -1.3, 0.2,
8.1 and 23 dB; A2 and A3 keep at least 66 and 78 degrees (2026-12-25). In ngspice runs of the
schematic at ss, -40 C and 1.33 V, A1 biased from an ideal current source no longer oscillated; a
clamp that held PG above about 0.2 V rang instead, a series RC on PG changed nothing, and A1 biased
from CG cured ss_cold but not fs. The window is wider at fs: 455 to 478 mV peak to peak from 1.25 to
1.38 V at -40 and -20 C (lowsupply bench by ``signoff sim`` with fs corners added, core extracted,
2026-12-25).

The loop cannot be mended outside the drawn core, so hv_enable now holds the block off, as with EN
low, until VDD clears a supply monitor's trip. The trip is a pfet_01v8 and an nfet_01v8_lvt
threshold with margin and follows temperature as the oscillation does: 1.48, 1.50 and 1.55 V at ss,
fs and ff at -40 C, 1.27 V at tt and 1.08 V at ff_hot (DC sweeps of hv_enable alone
in ngspice, schematic, 2026-12-25), with a spread of 1.46 to 1.49 V over 20 mismatch samples at ss,
-40 C. The lowsupply bench now gives at most 0.0006 mV of ripple at tt, ss_cold and ff_hot and at
the fs and ss corners at -40 and -20 C, and the block starts at 1.28, 1.48 and 1.15 V at tt, ss_cold
and ff_hot (core extracted, 2026-12-25).

Supply monitor that released again near 1 V
-------------------------------------------

The monitor's first pull-up was a stack of pfet_01v8 with their gates at VSS. Below about 1.05 V at
ss_cold it weakened faster than the stack's copy and the monitor let the block run again, which then
crept up to 11 mV at 1.0 V (lowsupply bench at ss_cold, core extracted, 2026-12-25). The pull-up is
now pfet_01v8_lvt, which stays ahead of the copy down to about 0.55 V, where nothing in the block
runs.

Supply monitor latch and operating points
-----------------------------------------

A monitor with 10 mV of hysteresis, a latch round its pull-up, made the operating points of the
noise and psrr benches at ss_cold fail gmin and source stepping, and ngspice's transient fallback
returned the off state, so both printed their failing figures (``signoff sim`` of both benches at
ss_cold, core extracted, 2026-12-25). Without the latch the same operating points converge at every
corner and the crossings. Nothing in the block loads the monitor, so it has no loop through which to
chatter.

Operating points below the supply range at ss_cold
---------------------------------------------------

The operating point of the noise bench's deck at ss_cold, with the core extracted and the supply
moved below 1.62 V, fails gmin and source stepping and falls into the off state at 1.58 V without
the monitor, and at 1.50, 1.55 and 1.58 V with it (ngspice with signoff's start-up file,
2026-12-25); at 1.62 V both converge. The stability bench therefore gives no margins there. The
monitor is static while the block runs, so A1's margins at 1.50 V are those measured before it:
73 degrees and 21 dB.

Ripple figure and the monitor's own steps
-----------------------------------------

Where the monitor switched the block on or off late in a supply step, the whole peak to peak of the
step's last 40 us read 500 mV. The lowsupply post takes the smaller peak to peak of the two halves
of that window: a lasting oscillation shows in both halves, a single start or stop in one. The whole
peak to peak is still printed as swing_mv.

Restart after a brown-out
-------------------------

After a 20 us dip of VDD and after a 1 us drop of EN, VREF passes through 450 to 550 mV before the
core carries its current, then falls back before the real start: for up to 4.7 us after the dip to
0.6 V at ss_cold, and VREF overshoots to 608 mV at tt and 1055 mV at ff_hot on the return from 1.0
V, where the block keeps running through the dip (brownout bench, core extracted, 2026-12-25). The
supply monitor is too slow to act within a 20 us dip and leaves these figures as they were, but the
block now starts up to 2.6 us later after power-up, where it waits for the trip on the ramp. A
faster monitor, with devices of l = 5, did trip within the dips: it removed the overshoot at 1.0 V
but left a 618 mV one at tt from 0.6 V and stretched the false ready at ss_cold from 1.6 to 4.6 us,
so it was not kept. With the output filter in place the overshoot fell to 717 mV at ff_hot and
vanished at tt, and the false ready to 0.37 us at ss_cold (sign-off run of 2026-12-25). The
datasheet states the peaks and the time after which VREF can be trusted.

Start-up sense at its worst crossing
------------------------------------

The start-up's pull-down was sized for ss_cold, where its comment put the worst case. Its ten
nfet_01v8 in series draw 0.31 uA at ss_cold but 0.73 uA at ff, -40 C and 1.98 V, against about 1 uA
of sense current, so the margin is smallest there with the passives high (ngspice runs of hv_startup
alone with its sense node at half the supply, schematic, 2026-12-25). That crossing is in ``make
crossings``; the block starts in 18.2 us there and keeps its margins (core extracted).

Line sensitivity with the string's top at 0.9 V
-----------------------------------------------

Line regulation rose from 0.15 to 0.25 mV/V to 0.61 to 0.93 mV/V in the 0.5 V mode, and supply
rejection at 10 Hz fell from 72.5 to 82.8 dB to 61.7 to 63.4 dB (sign-off runs before and after the
output modes, core extracted). The string's PMOS copies now work into VR09 at 0.9 V in both modes,
where they worked into 0.5 V before, and their ratio to the core's copies moves with VDD the other
way and more strongly: the model bench's fit of the copies' line sensitivity at tt went from
-0.37 and -0.41 to +0.57 and +0.67 per mille per volt (kp and kc). Both modes stay far inside
their line rows (5 and 9 mV/V), so the string was left as it is.

A relaxation oscillator for the chopper's clock
-----------------------------------------------

The first hv_clock was a relaxation oscillator: the core's PTAT copy charged a MOS capacitor, a
self-timed trip emptied it, a toggle and a non-overlap gate made the phases. It met its figures
(2.12 MHz at ss_cold, 3.21 MHz at tt, 4.55 MHz at ff_hot), but a power-up with it took 384 s of CPU
at tt against about 8 s before (``signoff sim`` of the powerup bench, schematic, 2026-12-25), and
the enable bench 789 s. Each trip cost about 50 accepted and 15 rejected time steps at about 13
Newton iterations a step: ngspice doubles its step along the linear ramp and the trip then lands
inside a trial step. The clock is now a current-starved ring oscillator on the same copy, whose
nodes ramp smoothly, with a single-phase toggle and the non-overlap gate behind it. It keeps what
the relaxation oscillator was for: it runs only once the core conducts and is slowest at ss_cold.
A power-up with it still costs about 270 s of CPU at tt (ngspice alone, 150 us, 2026-12-25), so the
benches run the block's own clock only where its behaviour is what they measure (see the benches
in the README).

Toggles flip on rejected time steps
-----------------------------------

ngspice starts the retry of a rejected time step from the failed attempt's last iterate, so a latch
that a trial step flipped stays flipped. With keeper latches the first clock missed or doubled about
one toggle in ten. The single-phase toggle without keepers still doubled one toggle in about 100
periods at ff_hot at ngspice's default tolerances, and none with ``trtol=1`` or ``reltol=1e-4``
(ngspice runs of the whole block at ff_hot, schematic, 2026-12-25), so the doubling is the
simulator's. It lengthens or shortens one phase once; the ripple bench runs at reltol 1e-5, where
it does not occur.

ngspice's ``.if`` and the kit
-----------------------------

A deck that chose its netlist with ``.if`` on the kit's mismatch switch made ngspice lose the kit's
own parameters ("Undefined parameter [rrdl]"), whatever the condition. The powerup bench is a
command bench instead, ``benches/powerup.tcl``, which writes the deck for a corner or for a
mismatch sample.

ngspice on one thread
---------------------

Several decks left out ``set num_threads=1``, so ngspice ran its device evaluation on as many
threads as the machine has. Three clocked runs side by side then took 124 s of CPU for what one
thread does in 27 s. Every deck now sets one thread.

The chopped A1 latched at high clock rates
------------------------------------------

The first chopped A1 kept VREF at 498 mV with a 2 MHz bench clock but 483 mV at 6 MHz and 805 mV at
13 MHz (tt, schematic, whole block chopped from the bench, VREF averaged over 30 to 40 us). With its
own clock the block then latched at tt: the ring's rate follows the core's current, so at 805 mV
the clock ran at 13.7 MHz, where A1 no longer regulated. Three causes, each found by running the
block with one of them removed:

* The clock's non-overlap gap opened every output switch. The output drain, a node of about
  0.1 pF, slewed on the pair's signal current for the 10 to 20 ns of each gap and then dumped that
  charge into the mirror gate. A1 now makes its own phases q and qn from P1 and P2, which float on
  their gate load through the gap, so the output chopper makes before it breaks and the input
  chopper breaks before it makes.
* The output switches are pfets, and at ss_cold the drains sit at 0.74 V, where a pfet with its
  gate at ground is near threshold. A drain that fell turned its own switch further off: at 6 MHz
  the drains swung 300 mV and A1 lost its gain (733 mV at ss_cold).
* The pair's gates, 1.5 pF each at 180 um2 a side, were swapped each half period between D1 and the
  trim tap, about 120 kohm, whose own capacitance is a third of a gate's. The tap sagged by two thirds
  of the gate step at every swap and had not recovered by the next; the loop answered by raising the
  tap, and at high rates the sag outgrew it. The pair is now 90 um2 a side, the least the
  architecture's budget for A1's flicker noise allows, and each input has 1.8 pF of its own.

Two intermediate fixes were dropped. A NOR latch held the phases through the gap, but its loop made
ngspice's operating point fail on the extracted core at ss_cold, and it left a residue of about
0.4 mV on VREF for each MHz at tt. Transmission gates in the output chopper held A1 to 13 MHz at
ss_cold, but their nfet halves made the operating point fail at some temperatures: the drift bench's
.dc fell back to ngspice's transient operating point and accepted a state 45 mV high from 40 to
80 C at tt (328 ppm/C at code 100). With the pfets alone every point converged.

With the phase drivers, pfet switches, the smaller pair and the input capacitors (same kind of runs),
VREF reads 500.15, 499.50 and 496.83 mV at 2, 6 and 13 MHz at tt against 500.33 mV with the phases
held; 499.27 and 498.80 mV at 2 and 6 MHz at ss_cold against 499.71 mV, and 731.7 mV at 13 MHz; and
499.47, 500.03 and 501.76 mV at 2, 6 and 13 MHz at ff_hot against 499.28 mV. The own clock runs at
2.2 to 3.0 MHz. At ss_cold A1 still regulates at 6 MHz. A core held at 731 mV there carries 2.5
times its current, which by the clock's rise with current in the latched run at tt (4.9 times the
rate for 3.6 times the current) drives the clock to about 7 MHz, not 13, so that state does not
hold itself. This is an estimate from those runs; the powerup bench with the own clock settles
normally at every corner.

Operating points with the chopped A1
------------------------------------

The model bench's whole-circuit sweep (.dc of temperature at code 100) fell to the zero state at
ss_cold on the extracted core: from -40 C up, the first point failed every method, and from 85 C
down, a step from -30 to -35 C did the same at one run and the step into -40 C at another, each
depending on the mode. 400 Newton iterations in place of ngspice's default fixed one case and not
the next, and made every drift run about twice as slow, as every failing attempt ran to the limit.
The sweep now runs from hot to cold with 1 Tohm from every node to ground, and a point outside the
working state is solved again by a power-up at its temperature, as the drift bench does (model
bench at ss_cold, 2026-12-26: two points of 26 in each mode). A NOR latch that held A1's phases
made the stability bench's operating point fail on the extracted core in one phase or the other,
depending only on the netlist's node order; the phase drivers that replaced it have no loop. A
nodeset on the latch's nodes would have needed the schematic's and the extracted core's names
together, and ngspice stops with a syntax error on a nodeset of a missing node whose value is an
expression.

Operating points at ss_cold on the extracted core
-------------------------------------------------

The CI run of 2026-12-26 (commit 86b38e7, core extracted) missed the drift row at ss_cold and left
ibias_change unmeasured there, and the noise bench read the failing figure at ss_cold. Each is a DC
solution of the chopped A1 at -40 C on the slow corner. In the drift bench the power-ups at -40, 25
and 85 C (503.4, 506.1 and 507.0 mV at code 101) disagreed with the operating points by more than the
0.1 mV the bench allows, so no code was confirmed. The ibias bench's .dc and the noise bench's
operating point fell to the zero state. The stability bench, whose loops are broken at the
amplifiers' outputs, converged at the same corner, and the schematic core converged everywhere.

The likely cause is the output chopper. At ss_cold and -40 C its pfet switches sit near threshold
with no DC current, so in an operating point the mirror gate and the first-stage output hang on a
conductance not far above ngspice's gmin, and a solution a few millivolts off passes. The
transmission gates that removed this at ss_cold made the operating point fail at tt from 40 to 80 C.
The fix planned is in the circuit: a load of lower VSG (wider and shorter, which the chopper allows,
as the load's mismatch is chopped too), so that the drains and the switches' sources sit higher at
ss_cold, or nfet halves again once their own failure is understood. It has not been tried yet.

The split read a log that the powerup bench no longer writes
-------------------------------------------------------------

``make split`` read each run's vref_mv from ``run.log``, the log of a plain deck. Once the powerup
bench became a command bench, that file no longer existed and the split could not have read a
single run. ``analysis/split.py`` now reads the bench's ngspice log, ``powerup.log``, and the split
runs VSEL low alone (``--at vsel=0``), whose folders carry the mode in their names. It has not been
run again since (README).

The chopped A1's residual offset with its own clock
----------------------------------------------------

With its own clock the drawn core read VREF 3 to 4 mV under its level with the phases held, and
the line figure was 7.1 mV/V at tt, 6.0 at ss_cold and 8.1 at ff_hot against 5 mV/V (power-ups of
the whole block at 1.62 and 1.98 V). The line bench and the model bench held the phases, so
neither saw it. Both now run the block's own clock.

The residual follows the static difference between A1's first-stage output and its mirror gate,
the two nodes between which the output chopper exchanges the pair's drains: VREF moves by about
-0.2 mV for each mV of that difference at 2.8 MHz, and in proportion to f_chop. With the drive
drawn as two fingers of 2.45 um the difference was 12.4 mV at tt on the extracted core (0.3 mV in
the schematic's single 4.9 um device, which the kit's models bin differently), and hv_clock, a
starved ring whose nodes swung nearly from rail to rail, ran 3.8 MHz at 1.62 V and 2.1 MHz at
1.98 V at tt. Runs on the extracted core at tt with a bench clock at 2.8 MHz placed it (lab decks,
2026-12-26): a 10 mV battery in the drive's gate moves VREF by 2.15 mV with the kit's switches and
by 1.9 mV with ideal switches that carry no charge, so the switches' own charge adds about -0.6 mV
and the rest is the exchange itself. Equal wiring capacitance on the two drains changed nothing
(-3.4 mV against -3.2 mV), 1 pF more on the first-stage output little (-2.6 mV), and half-size
output switches halved it but left VREF 9 to 16 mV low at 6 MHz at ss_cold (third-size latched).

Two changes went in. hv_clock's ring is clamped: each node rises at a quarter of the copy to two
nfet_lvt diodes and falls once the next stage's nfet passes its threshold, so its rate moves under
1% from 1.62 to 1.98 V at each corner (hv_clock alone, schematic, 2026-12-26), where the starved ring moved
by a factor of 1.7. It runs faster than the starved ring at tt and ff_hot (about 3.7 and 6 MHz
against 2.8 and 2.9 MHz at their supplies), as its rate no longer falls with VDD. And the drive's
fingers are 2.3 um. The difference still moves with temperature and process, and the residual with
it: with the clamped ring, from -40 to 85 C at 1.8 V (lab decks on the extracted core), 2.45 um
fingers leave it at -4.1 to -3.8 mV at tt (flat, but VREF 495.1 mV, at the edge of vref_typical)
and -4.2 to -1.6 mV at ss_cold, 2.2 um at -1.5 to +4.2 mV at tt (VREF centred, but 99 to 120 ppm/C
at code 100 with the clock running), and 2.3 um at -2.6 to +0.7 mV at tt, -1.9 to +2.0 mV at
ss_cold and -3.8 to -1.3 mV at ff_hot. In the CI run of commit acaae61 the line figure with the
clock running is 1.01 to 2.63 mV/V (9.69 mV/V at tt on the circuit before, same bench), and the
model bench's comparison with the clock running misses model_agreement by 2.72 to 3.97 mV, since
the model has no term for the residual; the code-100 drift as the chip runs is 71.6 ppm/C at tt
(38.7 before), 91.3 at ss_cold and 45.0 at ff_hot.

The cause stays open: the difference between the two nodes moves by 10 to 15 mV over temperature.
A drive and load of one device and length alone do not hold it: with both of 2.3/4 um fingers (sink
raised to twice the bias current, schematic operating points) it still ran from -0.5 mV at -40 C to
-7.1 mV at 85 C at tt, against +5.2 to -7.1 mV with the 20 um load and a 4.9 um drive, so much of
its slope comes from the current ratios, the tail's drain sitting at 0.14 to 0.29 V as A1's inputs
follow VBE. A sink that copies the pair's own current may hold it, but the runs so far do not
settle it: with drive and load of 2.3/4 um fingers and the sink mirrored 1:4 from a fifth finger
whose gate is on the mirror (schematic operating points, 2026-12-26) the difference read -23.2,
-24.5 and -24.6 mV at -40, 27 and 85 C at tt, while at 1:3.5 and 1:3 it moved from -8.5 to -3.6 mV
and from +9.9 to +20.1 mV over the same range, and several of those operating points fell to
wrong states (VREF 445 to 490 mV), so the next runs need power-ups. That, or a slow loop that
holds the two nodes equal, is the next attempt.

The model now carries the residual, refitted to the circuit as it runs: an offset at A1's inputs,
quadratic in temperature, added to delta VBE in the PTAT current, so that it reaches VREF through
R1, the trim code and IBIAS as an offset of A1 does. The model bench fits it at each corner and mode
to the clocked runs at -40, 25 and 85 C, by the model's own response to a 1 mV probe offset, and
compares at all five temperatures, so the points at 0 and 55 C are outside the fit. On the same
circuit (``make model-params``, 2026-12-26, core extracted; the CI run of d5b2aee gave the same
figures) the model then lies within 0.20 to 0.36 mV of the circuit as it runs over the three
corners (0.41 to 0.58 mV with VSEL high), where it missed by 2.72 to 3.97 mV (4.85 to 7.24 mV),
and IBIAS within 0.05 to 0.09%. The fitted offset at 27 C is -0.31, -0.15 and -0.61 mV at tt,
ss_cold and ff_hot, and the runs with VSEL high give the same within 15 uV, as an input offset
should. Fitted at code 100 alone, the model with the ss_cold parameters (a scratch Icarus
testbench stepping every code at -40, 0, 25, 55 and 85 C, 2026-12-26, not kept) puts every other
code within 0.5 mV of the clocked runs of ``make drift-clocked`` at ss_cold (core extracted), and
reads 91.4 ppm/C at code 100 against the circuit's 91.3. A straight line in temperature through
-40 and 85 C, the first form tried, on the model bench's runs of an unfinished CI run of commit
6cf4b67 (same circuit, core extracted), missed the runs at 0 and 55 C by up to 1.2 mV (2.3 mV with
VSEL high). The model's own testbench checked the drift limit at code 100; with the residual, code
100 drifts over 80 ppm/C at ss_cold in the model as in the circuit, so it now checks the flattest
code, where the specification states the limit. In the fault d2_unit_missing's runs the clocked
runs leave the working state, the residual is left at zero, and the bench first printed that zero
as a fitted offset; it now says that it was left at zero, and so does the parameter file's first
line (CI run of d5b2aee).

The clamped ring sat at its balance point
-----------------------------------------

The first clamped ring held all three nodes low while EN was low. On EN's rise the three nodes
charged alike and settled where each stage's input equals its output, 0.67 V at tt, and the clock
never started in a transient from the operating point (whole block, 2026-12-26); a ring alone with
an ideal current on CKI happened to start. The ring now holds ring0 high, with its clamp opened by
a switch so that the hold draws nothing, and ring1 and ring2 low, so it starts from an unequal
state. The clocked benches that start from the operating point hold the clock for 0.5 us and then
release it, which is the same start.

An ngspice variable ran into the file name
------------------------------------------

The line bench first wrote ``wrdata line_$supply.dat`` in a ``foreach``: ngspice read the variable
as ``supply.dat``, which does not exist, and every supply's run went to one file named ``line_``.
The post refused the missing files, so no figure came of it. The deck now writes
``line_{$supply}.dat``.


The enable bench at ff_hot ran past signoff's time-out
------------------------------------------------------

The enable bench ran the whole block with its own clock through 472 us, EN high for 70 us after
each of its three rising edges. At ff_hot the clock runs 6 MHz, and the run took 29 min 42 s of
ngspice in the CI run of d5b2aee, against the 30 minutes that signoff allows a run by default; in
the CI run of 3db10e7, on the same circuit and bench, it ran past that limit, so enable_settle,
enable_vref and enable_vref09 gave no figure at ff_hot. The cause is the bench's length at the
fastest clock, on a machine that ran the whole CI of d5b2aee in 527 CPU minutes: the CI run of
e5265ff took 307, and in it the shortened bench below took 14.7 minutes at ff_hot.

Fix: the clock stops while EN is low, so the high windows set the run's length. Each is now 60 us,
the 50 us settling limit plus the 10 us over which the final value is taken, so a settling time up
to the limit is still measured; the run ends at 442 us, with 180 us of clocked time against 210 us. The bench
is given 45 minutes (its ``minutes`` in ``signoff/halfvolt.toml``), room for a machine as slow as
that of d5b2aee's run. The enable post's arguments and the plots' EN windows repeat the deck's; a
test holds the three together, as the plots' windows had been left from an earlier bench. ``signoff sim
signoff/halfvolt.toml enable`` at each corner (2026-12-27, core extracted) gave settling 19.03,
35.55 and 15.77 us, VREF 498.29, 496.78 and 497.09 mV and VREF 896.08, 893.17 and 894.23 mV in the
0.9 V mode at tt, ss_cold and ff_hot, against 35.7 us, 496.78 mV and 893.42 mV at ss_cold before.
