rosa-halfvolt datasheet
=======================

rosa-halfvolt is a 500 mV voltage reference with a 10 uA temperature-stable bias current, built
as a SKY130 hard block for a sub-1 V buck converter and the bias network of a low-power radio. It
runs from one supply of 1.62 to 1.98 V over -40 to 85 C and draws about 31 uA besides IBIAS. A
static pin selects a 900 mV output instead of 500 mV.

The reference adds a fraction of VBE to a PTAT term in current mode (fractional VBE
amplification, after Sakurai and Sugimoto, "The Realization of an Area-Efficient CMOS Bandgap
Reference Circuit with Less than 1.25 V of Output Voltage Using a Fractional VBE Amplification
Scheme"). A1 holds a PTAT core in which D1 and a four-unit D2 carry equal currents, so that R1
carries VT ln 4. A2 copies the VBE of D1 onto R2 through a PMOS device, and matched PMOS devices
copy both currents into the string R5 + R3 + R4, whose tap VR05 above R3 + R4 sits at

.. code-block:: text

    VR05 = (R3 + R4) * (VBE / R2 + VT ln 4 / R1)

and whose top VR09 at (R3 + R4 + R5)/(R3 + R4) = 1.798 times that. VSEL connects VR05 or VR09 to
the pin VREF through one of two transmission gates. A 9.9 pF capacitor C_F inside the block
filters the pin. A 3-bit code selects one of eight sense taps on R1 and moves slope and level
together in both modes. A3 forces VR05 across R_B, a PTAT share of the core current is sunk from
the top of R_B to cancel the resistors' temperature coefficient, and a 1:4 cascode mirror sources
IBIAS, the same in both modes.

Block diagram
-------------

.. code-block:: text

    VDD ----+-------------------+------------------+------------------+
            |                   |                  |                  |
       hv_mirror (PG, CG)    hv_a1 (PG)         hv_a2 (CG)         hv_a3 (BG)
            |  |  |  |          ^ A, TB            ^ A, R2T           ^ VR05, RB
            v  v  v  v          |                  |                  |
       hv_diodes  hv_resistors -+---- hv_trim <-- S0..S7 <-- hv_decoder <-- TRIM[2:0]
       D1, 4 x D2 R1 taps, R2,  R5 + R3 + R4: VR09, VR05 --> hv_select <-- VSEL
                                                                 |
                                                          VREF (C_F) ; VR05 --> hv_ibias --> IBIAS
       hv_startup sinks PG and CG until the core conducts; hv_enable holds it all off while EN is low
       or VDD is under its supply monitor's trip

hv_diodes, hv_resistors, hv_trim, hv_mirror, hv_a1 and C_F form hv_core, the drawn and extracted
core. The decoder and the select gates are schematics.

Ports
-----

=================== ========= ===============================================================
Port                Direction Description
=================== ========= ===============================================================
VDD                 supply    1.62 to 1.98 V
VSS                 ground    substrate and the diodes' collectors
EN                  input     1 runs the block once VDD clears the supply monitor's trip; 0
                              turns every branch off, pulls VREF to VSS and stops IBIAS
VSEL                input     static output mode, set while EN is low: 0 gives 500 mV, 1 gives
                              900 mV
TRIM0, TRIM1, TRIM2 input     static trim code, 100 untrimmed
VREF                output    500 or 900 mV, with 9.9 pF inside the block, for a load of up to
                              5 pF and a comparator gate
IBIAS               output    10 uA sourced into a node held between 0.3 and 1.2 V
=================== ========= ===============================================================

Operating conditions
--------------------

======================== ======================= =====================================
Parameter                Range                   Note
======================== ======================= =====================================
Supply VDD               1.62 to 1.98 V
Temperature              -40 to 85 C
VREF load                5 pF and one gate       the benches' load; none is needed
IBIAS node               0.3 to 1.2 V
EN, TRIM, VSEL levels    VSS and VDD             static; TRIM is read continuously
VSEL change              with EN low             see Output modes
======================== ======================= =====================================

Electrical characteristics
--------------------------

Every figure of this section is from the CI run of 2026-12-26 on commit d5b2aee (``signoff run
signoff/halfvolt.toml``, which the README records), in which hv_core is simulated from the netlist
that Magic extracts from its layout, the other blocks are schematics with estimated wire loads,
and the block runs with its own clock, unless a note says otherwise. Trim code 100, VSEL low, VREF
loaded by 5 pF and a gate, IBIAS into 0.75 V. Typical is the corner tt (1.8 V, 27 C); minimum and
maximum are taken over tt, ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V,
85 C, passives low). The run meets every row but the drift rows, ibias_change and the noise
stretch rows at ss_cold, whose DC operating points on the extracted core go wrong with A1 chopped
(design notes); those figures are over tt and ff_hot alone [8].

============================================ ======= ======= ======= ========== ===================
Parameter                                    Min     Typ     Max     Unit       Limit, note
============================================ ======= ======= ======= ========== ===================
VREF                                         496.77  498.29  498.29  mV         485 to 515
VREF, 30 mismatch samples at ss_cold         489.51          503.39  mV         475 to 525 [1]
VREF sigma, 30 samples at ss_cold                    3.05            mV         [1]
VREF drift, best code, phases held           23.78   23.78   24.03   ppm/C      80 [8]
VREF drift, best code, own clock             6.6     9.5     13.4    ppm/C      ``make drift-clocked`` [9]
VREF drift, code 100, own clock              45.0    71.6    91.3    ppm/C      model bench [9]
Drift, 100 samples at ss_cold, own code      11.2    18.1    25.1    ppm/C      ``make drift-yield`` [7]
Line regulation, 1.62 to 1.98 V, own clock   1.005   1.005   2.632   mV/V       5
Supply rejection at 10 Hz                    61.71   62.77   63.38   dB         psrr bench [2]
Supply rejection at 1 MHz                    27.13   28.17   29.09   dB         psrr bench [2]
Supply rejection at 1 MHz, bare pin          23.87   24.87   25.77   dB         psrr bench [2]
VREF noise at 100 kHz, phases held           250.2   250.2   288.3   nV/rtHz    300, stretch [8]
VREF noise at 100 kHz, bare pin              232.8   266.5   295.4   nV/rtHz    noise bench [2]
IBIAS                                        8.796   9.905   11.276  uA         7.5 to 12.5
IBIAS change, -40 to 85 C, node 0.3 to 1.2 V 0.62    2.56    2.56    %          10 [8]
Supply current less IBIAS                    23.97   33.25   46.07   uA         45 at tt [3]
Supply current, EN low for 200 us            0.034   0.034   0.106   uA         0.2 [4]
Start-up from a 10 us supply ramp            18.50   20.44   32.34   us         50
Settling from EN rising                      15.77   19.03   35.55   us         50 [5]
Recovery from a brown-out or an EN drop      9.19    16.84   20.10   us         50 [6]
Phase margin, A1, A2, A3                     60.7,   61.5,   61.5,   deg        50
                                             58.5,   60.7,   65.2,
                                             82.3    88.6    88.6
Gain margin, A1, A2, A3                      10.77,  11.74,  11.74,  dB         10
                                             16.5,   17.7,   19.6,
                                             11.94   11.94   12.43
Chopper clock                                2.164   3.739   6.097   MHz        2
Model against transistors, own clock         0.198   0.327   0.359   mV         2, model_agreement
Model VREF at 27 C                           495.66  498.29  499.81  mV         485 to 515
Model IBIAS against transistors, own clock   0.046   0.083   0.089   %          model bench
============================================ ======= ======= ======= ========== ===================

With VSEL high, the same run gives:

============================================ ======= ======= ======= ========== ===================
Parameter                                    Min     Typ     Max     Unit       Limit, note
============================================ ======= ======= ======= ========== ===================
VREF                                         893.44  896.10  896.10  mV         873 to 927
VREF, 30 mismatch samples at ss_cold         880.46          906.11  mV         855 to 945 [1]
VREF sigma, 30 samples at ss_cold                    5.50            mV         [1]
VREF drift, best code, phases held           22.80   23.69   23.69   ppm/C      80 [8]
Line regulation, 1.62 to 1.98 V, own clock   1.896   1.896   4.780   mV/V       9
VREF noise at 100 kHz, phases held           282.9   282.9   342.7   nV/rtHz    540, stretch [8]
VREF noise at 100 kHz, bare pin              269.7   328.7   388.1   nV/rtHz    noise bench [2]
Start-up from a 10 us supply ramp            25.33   29.42   36.11   us         50
VREF after EN, VSEL set while EN was low     893.17  896.08  896.08  mV         873 to 927 [5]
Model against transistors, own clock         0.410   0.410   0.581   mV         3.6
============================================ ======= ======= ======= ========== ===================

IBIAS and the supply current do not depend on VSEL.

[1] The mismatch samples chop A1 from a 2 MHz bench clock, as the block's own clock costs about 270
s of CPU a sample. ``make mismatch`` with A1 chopped (2026-12-26) was stopped after 65 of its 300
samples at ss_cold with VSEL low: 489.78 to 503.75 mV, sigma 2.84 mV. Its run of 2026-12-25 on the
circuit before A1 was chopped gave, over 300 samples in each mode, VSEL low 482.54 to 509.94 mV,
mean 498.31 mV, sigma 5.39 mV; VSEL high 867.65 to 916.93 mV, mean 896.23 mV, sigma 9.71 mV.

[2] From the runs of ``make plots`` on 2026-12-25, core extracted, on the circuit before A1 was
chopped (folders ``build/plots/psrr``, ``build/plots/noise`` and, with the bench's load opened by
``--at rload=1e15``, ``build/plots/psrr_bare`` and ``build/plots/noise_bare``); not run since.
Supply rejection is 20 log10 of the magnitude of vdd/vref. The sign-off run does not run the psrr
bench, as no row uses it. The bare pin carries C_F alone.

[3] The specification states supply current at tt; ss_cold and ff_hot are the same run's power-up
figures.

[4] After 200 us with EN low. In the enable bench of the CI run of e5265ff, 50 to 60 us after a
supply ramp with EN low the block still drew 0.55 uA at ss_cold, against 0.03 uA at tt and 0.11 uA
at ff_hot, as its nodes settled.

[5] The worst rising edge of the enable bench, which sets VSEL high and low in turn. Its rows are
from the CI run of 2026-12-27 on commit e5265ff, after its EN windows were shortened to 60 us;
that run gave every other row the same figure as the run of d5b2aee.

[6] brownout bench, worst of a 20 us dip of VDD to 1.0 V, a dip to 0.6 V and a 1 us drop of EN.

[7] The drift bench on 100 mismatch samples at ss_cold, each at its own best code confirmed by
power-ups (``make drift-yield``, 2026-12-25, core extracted, record ``doc/drift_yield.txt``);
typical is the median, on the circuit before A1 was chopped, with the phases held. Every sample
lies within 80 ppm/C.

[8] At ss_cold the drift bench confirmed no code, the ibias bench's .dc fell to the zero state, and
the noise bench's operating point did too (design notes), so these figures are over tt and ff_hot
alone; the rows are open in ``signoff/pending``. ibias_change reads 2.56% at tt because its .dc
settled VREF at 488.2 mV at -40 C, an operating point away from the circuit's.

[9] With the block's own clock, every code's VREF at -40, 0, 25, 55 and 85 C (``make drift-clocked``
at each corner, 2026-12-26, on the same circuit, core extracted, records in ``doc/``): the flattest
code is 011 at ff_hot (6.6 ppm/C), 010 at tt (9.5) and 010 at ss_cold (13.4), and sets VREF 9 to
11 mV under code 100. Code 100's figures are the model bench's clocked runs in the CI run.

Output modes
------------

VSEL selects the pin's level. Both nodes exist in either mode, since the string always carries the
full current, so the trim code, the temperature curve and IBIAS are those of the 0.5 V mode, and
the 0.9 V mode's level is 1.798 times the 0.5 V level to within 0.4 mV in the CI run. The
gates carry no DC current, so their resistance adds only to the output pole. Both halves of each
gate are lvt devices: at ss_cold and 1.62 V a standard-threshold device would sit below threshold at
the 0.9 V node.

VSEL must be set while EN is low. Changed while the block runs, the pin's charge (C_F and the load)
is shared with the string, and the 0.5 V tap and with it IBIAS leave their bands for about 15 us.
The enable bench changes VSEL in its low windows and checks both levels after EN rises, and the
model gives an unknown VREF after a change of VSEL with EN high, until EN next falls.

C_F sets the output pole near 70 kHz in the 0.5 V mode with the 5 pF load, near 100 kHz with no
load, and lower in the 0.9 V mode, where the string above the pin is larger. It makes the 0.9 V
mode's start-up the slowest (36.1 us at ss_cold against 32.3 us in the CI run).

Low supply, brown-out and restart
---------------------------------

A supply monitor in hv_enable holds the block off, as EN low does, while VDD lies below its trip,
and lets it start through the start-up circuit once VDD clears it. Below the trip VREF is held at
VSS and IBIAS is off. The trip falls as the die warms, from 1.48 to 1.55 V at -40 C over the
process corners to 1.08 V at ff_hot (DC sweeps of hv_enable alone, schematic, 2026-12-25), and lies
below the operating range at every corner. Without it A1's loop oscillated with VDD held at 1.31
to 1.36 V at ss_cold (design notes).

=========================== ========== ========== ========== ==================================
Figure                      ff_hot     tt         ss_cold    Note
=========================== ========== ========== ========== ==================================
Supply at which VREF works  1.15 V     1.28 V     1.48 V     lowest 10 mV step, rising and
                                                             falling alike [8]
VREF ripple, supply held    0.0006 mV  0.0004 mV  0.0001 mV  worst step from 1.0 to 1.62 V [8]
=========================== ========== ========== ========== ==================================

The times and peaks in the table below are of the circuit before A1 was chopped. They run from the
start of a 10 us supply ramp from zero, from the supply's return after 20 us at 1.0 or 0.6 V with
1 us edges, and from EN's return after 1 us low, VSEL low [9]:

=============================== ======= ======= ======= ==========================================
Event, figure                   ff_hot  tt      ss_cold Note
=============================== ======= ======= ======= ==========================================
Power-up, VREF trusted after    18.96   21.97   27.19   us, within 1% and D1 over 0.5 uA from then
Power-up, VREF peak             498.44  499.59  498.71  mV
Dip to 1.0 V, trusted after     8.69    9.74    16.66   us
Dip to 1.0 V, VREF peak         716.81  499.59  498.71  mV; at ff_hot the block runs through the dip
Dip to 0.6 V, trusted after     8.52    10.28   19.59   us
Dip to 0.6 V, VREF peak         498.44  499.59  498.71  mV
Dip to 0.6 V, false ready       0       0       0.37    us in band before VREF leaves it again
EN low for 1 us, trusted after  8.86    15.43   18.39   us
EN low for 1 us, VREF peak      498.44  499.60  498.71  mV
=============================== ======= ======= ======= ==========================================

With A1 chopped, VREF can be trusted 32 us after the start of a 10 us supply ramp and 21 us after
the supply's or EN's return, at every corner, with VSEL low (sign-off run of the chopped circuit,
README results: start-up up to 31.8 us, recovery up to 20.2 us, both at ss_cold); with VSEL high,
before A1 was chopped, the start-up took up to 37.7 us and the settling after EN up to 32.5 us.
With A1 chopped, VREF overshoots above 550 mV during a power-up at ss_cold and after a dip to 1.0 V
at tt, and a load on VREF must bear it. At ff_hot the block runs through a dip to 1.0 V, as the supply monitor (trip 1.08 V
there) is too slow to act within 20 us, and VREF rises to 717 mV for some microseconds on the
supply's return; a load on VREF must bear it.

[8] lowsupply bench: VDD held 80 us at each step from 1.0 to 1.62 V and back, 10 mV apart from
1.25 to 1.5 V; ripple is the smaller peak to peak of the two halves of each step's last 40 us, so
that the monitor's own switching within a step is not counted (sign-off run).

[9] brownout bench (sign-off run).

Chopper and clock
-----------------

A1 is chopped, so its own offset and its flicker noise are moved to the clock frequency and
filtered by its Miller capacitor. The input chopper exchanges A1's inputs at the pair's gates and
the output chopper exchanges which drain of the pair feeds the mirror load's gate, so the offset
of pair and load changes sign every half period. A1 makes its own phases q and qn from P1 and P2
and holds them through the clock's non-overlap gap: the input switches break before they make, and
the output switches make before they break.

hv_clock is a three-stage ring run by a copy of the core's PTAT current, followed by a toggle and a
non-overlap gate. Each ring node rises at a quarter of the copy to a clamp of two nfet_lvt diodes
and falls once the next stage's nfet passes its threshold, so neither end of its swing follows VDD:
its rate moves less than 1% from 1.62 to 1.98 V at each corner (line bench, below). It runs only
once the core conducts, and is slowest at ss_cold. EN low stops it with P1 high. Its figures, from
the powerup bench with the block's own clock in the CI run of 2026-12-26 (commit acaae61, core
extracted), VSEL low:

=================================== ========== ========== ========== =============================
Figure                              ss_cold    tt         ff_hot     Note
=================================== ========== ========== ========== =============================
f_chop                              2.164      3.739      6.097      MHz, at least 2 (row
                                                                     chop_frequency)
f_chop over 1.62 to 1.98 V          2.16-2.21  3.70-3.76  5.96-6.12  MHz, line bench
P1 high, share of the period        0.439      0.432      0.418
Non-overlap gap, shortest           22.1       14.9       10.9       ns
VREF with the own clock             496.77     498.29     497.11     mV
Supply current at f_chop            79         137        216        nA, amplitude
Supply current at 2 f_chop          2751       5527       92         nA, amplitude
Supply current at 3 f_chop          190        283        72         nA, amplitude
Supply current at 4 f_chop          2878       5741       287        nA, amplitude
Supply current at 5 f_chop          256        780        114        nA, amplitude
=================================== ========== ========== ========== =============================

The supply current's lines are the amplitudes of its projections onto f_chop and its harmonics over
the run's last 20 us. Its even lines are the largest, as the gates switch on both phases. At
ff_hot they read 20 to 60 times lower than at tt in this run, which suggests that the projection
lost its phase there: ngspice's default tolerances have been seen to double one toggle in about 60
periods at ff_hot, which shortens one period (design notes). This has not been checked for this
run, so the ff_hot lines are not a bound.

VREF ripple at f_chop is at most 0.148 mV peak to peak over 10 mismatch samples at tt and 10 at
ss_cold (ripple bench in the same run, 2 MHz bench clock, pin bare but for C_F, reltol 1e-5),
against the 0.5 mV row. A1 still regulates at 6 MHz at ss_cold and at 13 MHz at tt and ff_hot
(schematic, design notes). With its own clock, the chopped A1 leaves a residual offset that follows
f_chop and the static difference between its first-stage output and its mirror gate, the two nodes
between which the output chopper exchanges the pair's drains (design notes). The clock's rate no
longer follows VDD, so the residual does not move with the supply and line regulation with the own
clock is 1.01 to 2.63 mV/V (line bench, same run); but the difference moves with temperature, and so does the residual:
at tt and code 100 VREF with the own clock reads 496.14, 497.64, 498.22, 498.99 and 500.60 mV at
-40, 0, 25, 55 and 85 C (model bench, CI run of d5b2aee, core extracted), 71.6 ppm/C. The model carries the residual as an offset at
A1's inputs (Real-number model).

Mismatch samples of the powerup bench are chopped from a bench clock at 2 MHz from 60 us, since
the block's own clock costs about 270 s of CPU a sample. With 30 samples at ss_cold in the CI run,
VREF spans 489.51 to 503.39 mV with a sigma of 3.05 mV, against 4.99 mV unchopped (VREF error
split); 65 samples of ``make mismatch``, stopped early, gave a sigma of 2.84 mV. The noise bench
holds the phases, so its figure counts the pair's flicker noise at 100 kHz as if A1 were not
chopped.

VREF error split
----------------

The spread of VREF before trim is split into groups of cells by ``make split``: for each group a
copy of the project is made in which the kit's mismatch is switched off in every cell outside the
group (``scripts/mismatch_copy.tcl``), and the powerup bench runs 100 mismatch samples at ss_cold
(code 100) on the schematics, because the extracted core is flat and has no cells to switch. The
kit still draws every random number, so each group's devices keep the draws of the whole run.
The record is ``doc/mismatch_split.txt``, run of 2026-12-25 on the circuit before the output
filter and the 0.9 V mode were added. Neither moves a DC level at the 0.5 V tap by more than 1 mV,
and the split has not been run again since.

===================== ============================================ ========= ========= ========
Group                 Cells that vary                              Mean      Sigma     Variance
===================== ============================================ ========= ========= ========
amplifiers' offsets   hv_a1, hv_a2, hv_a3                          500.07 mV 4.48 mV   71%
PMOS copies           hv_mirror                                    499.84 mV 2.72 mV   26%
diode ratio           hv_diodes                                    500.13 mV 0.63 mV   1%
resistor ratios       hv_resistors, hv_trim                        500.12 mV 0.63 mV   1%
other                 hv_decoder, hv_ibias, hv_startup, hv_enable  500.18 mV 0.00 mV   0%
root sum of squares                                                          5.32 mV
whole run             every cell                                   499.62 mV 4.99 mV
===================== ============================================ ========= ========= ========

Sample by sample, the groups' deviations from the run without mismatch (500.18 mV) add up to the
whole run's within 0.03 mV rms, so the 6% between the root sum of squares and the whole run's
sigma is chance correlation between the groups' draws in 100 samples.

A1's offset dominates. A run with hv_a1 alone varying gave 4.46 mV over 100 samples. The offset
adds to VT ln 4 across R1 and reaches VREF multiplied by (R3 + R4)/R1 = 31/5.125 = 6.05, which
makes 0.74 mV at A1's input: 0.55 mV from the input pair (2 x 20/5 nfet_01v8_lvt a side, 200 um2)
by the kit's constants, and about 0.5 mV from the load pair (2 x 10/10 pfet_01v8_lvt a side).
Halving the amplifiers' part takes four times the gate area of both pairs, 800 um2 a side each.
That adds about 2,400 um2, a tenth of the core, and four times the capacitance on A1's first-stage
nodes, so A1's compensation must be checked again. The whole spread would then be about 3.6 mV,
with the PMOS copies as its largest part. A larger diode ratio lowers the gain instead: 24 D2
units would bring it from 6.05 to 2.6.

Typical curves
--------------

The curves are drawn by ``make plots`` (``analysis/plots.py``) from the data that the benches
write, each bench run by ``signoff sim`` on 2026-12-25 with the core extracted and the other blocks
as schematics, on the circuit before A1 was chopped, unless a caption says otherwise. Each picture
names its run folders.

.. image:: vref_temperature_corners.png

VREF at code 100 over temperature at the three corners with VSEL low and high, from the drift
bench's operating points, with the power-ups that confirm the chosen code.

.. image:: vref_temperature_codes.png

VREF at each trim code over temperature at tt, VSEL low.

.. image:: model_agreement.png

The real-number model against the transistors at code 100, from the model bench's runs of ``make
model-params`` (2026-12-26, core extracted): the circuit with its own clock (points) and with the
phases held (dotted), and the model with A1's residual (dashed), with the distance from the clocked
runs in both modes. The residual is fitted at -40, 25 and 85 C, so the distances at 0 and 55 C are
the ones outside the fit.

.. image:: ibias_temperature.png

IBIAS over temperature for four load node voltages at tt.

.. image:: powerup.png

.. image:: enable.png

Power-up from a 10 us supply ramp in both modes, and the enable sequence (EN raised at 60 us,
dropped for 2 us and for 200 us, VSEL high from the first low window to the second). The enable
bench of that run held EN high for 100 us after each rise; it now holds it for 60 us.

.. image:: loop_gain.png

Loop gains of A1, A2 and A3 at tt, each loop broken at its amplifier's output with the other two
closed (Middlebrook's combination of voltage and current injection).

.. image:: noise.png

VREF noise density in both modes with the 5 pF load, and with VSEL low on the bare pin.

.. image:: line.png

VREF against supply from 1.62 to 1.98 V, VSEL low, on the circuit before A1 was chopped (phases
held, a slow ramp); the line bench now runs the block's own clock at three supplies and gives only
the figures quoted above.

.. image:: psrr.png

Supply rejection of VREF, 20 log10 of the magnitude of vdd/vref with the ripple at the VDD pin and
the static pins following it, from the psrr bench (no row), with the 5 pF load and on the bare pin.
IBIAS's curve is its ripple relative to IBIAS, referred to VREF's 500 mV.

Trim procedure
--------------

The code selects R1's sense tap, so it moves the PTAT term's level and slope together. From one
reading at room temperature the level can be trimmed but not the slope:

1. Power the block up with TRIM = 100 at 27 C and VDD = 1.8 V, and read VREF once.
2. Add each code's step from the table to that reading, and set the code whose sum lies nearest
   500 mV.

========================= ======= ======= ======= ======= ===== ======= ======= =======
Code                      000     001     010     011     100   101     110     111
========================= ======= ======= ======= ======= ===== ======= ======= =======
Step at 27 C, mV          -20.43  -15.67  -10.68  -5.46   0     +5.73   +11.75  +18.08
Drift, phases held, ppm/C 122.3   88.4    54.2    25.4    23.8  55.1    93.1    132.2
Drift, own clock, ppm/C   81.4    44.2    9.5     32.2    71.6  111.0   155.3   197.3
========================= ======= ======= ======= ======= ===== ======= ======= =======

The steps and the first drift row are from the drift bench at tt without mismatch, core
extracted, with A1's phases held, on the circuit before A1 was chopped and before the output
filter and the 0.9 V mode were added; the code moves both modes alike, and the steps scale by
1.798 in the 0.9 V mode. The second drift row is the chip as it runs, A1 chopped by the block's
own clock: ``make drift-clocked`` at tt without mismatch, core extracted, 2026-12-26.

``make trim`` applies the procedure to the drift bench's 20 mismatch samples at tt (``signoff sim
signoff/halfvolt.toml drift --corner tt --samples 20``, core extracted; record
``doc/trim_procedure.txt``, run of 2026-12-25, before A1 was chopped):

======================== =========== ============ ============== ====================================
Code set                 Drift, mean Drift, worst Over 80 ppm/C  VREF - 500 mV at 27 C, mean, sigma,
                                                                 worst
======================== =========== ============ ============== ====================================
by the procedure         44.4 ppm/C  91.7 ppm/C   2 of 20        -0.36, 1.72, -2.74 mV
100, untrimmed           34.1 ppm/C  85.7 ppm/C   1 of 20        +0.73, 4.26, +9.67 mV
each sample's flattest   19.1 ppm/C  25.1 ppm/C   0 of 20
======================== =========== ============ ============== ====================================

The procedure leaves VREF within 2.74 mV of 500 mV at 27 C, but it picks the flattest code in only
5 of the 20 samples and leaves more drift than code 100. A1's offset, the largest part of the
spread, adds a level that hardly changes with temperature, and a step of R1 that corrects it adds
slope, so the reading correlates with the slope at code 100 by only -0.28. These figures too are
from the circuit before A1 was chopped. With A1 chopped by its own clock, code 100 drifts 71.6
ppm/C at tt, 91.3 ppm/C at ss_cold and 45.0 ppm/C at ff_hot, over 80 ppm/C at ss_cold, and the
flattest code is 010 or 011 (``make drift-clocked`` at each corner, 2026-12-26, core extracted).
Where the drift limit matters, the code must be the flattest one, found from readings at two
temperatures (no such procedure has been run here).

Real-number model
-----------------

``model/halfvolt.sv`` is a real-number SystemVerilog model of halfvolt for chip simulations. It
has the ports of the block: VDD, VSS, VREF and IBIAS are ``real``, EN, VSEL and TRIM0 to TRIM2 are
``logic``. The die temperature is the model's variable ``temperature`` in C (27 unless the
testbench sets it, for example ``dut.temperature = 85.0``). The model needs no synthesis and runs
in Icarus Verilog with ``-g2012``.

It computes the design's equations:

.. code-block:: text

    IP    = (VT (ln N + ln k1) + Vos(T)) / R1(code, T)
    VBE   = VBE(T) of D1 at its own current
    VR05  = (R3 + R4)(T) * (kc VBE / R2(T) + kp IP)
    VREF  = VR05, or VR05 (R3 + R4 + R5)(T) / (R3 + R4)(T) with VSEL high
    IBIAS = 4 (VR05 / R_B(T) + share IP)

with kp and kc moving with VDD by the copies' line sensitivity, and Vos(T) the chopped A1's residual
offset with its own clock, referred to its inputs, a quadratic in T about 27 C. Vos comes from the
whole circuit's runs with its own clock at -40, 25 and 85 C and code 100, through the model's own
response to a 1 mV probe offset; every other parameter comes from block
simulations that the model bench makes at each corner: D1 and the D2 array at the core current
over temperature (VBE(T) as a + bT + cT ln(T/Tr), and ln N from their difference), R1 at each
tap, R2, R3 + R4 and R5 over temperature, the PMOS copies' ratios with their gates swept through
their working points at VDD and VDD + 0.1 V and their drains at the string's top, and the bias
branch's IBIAS at two levels of R_B's top. ``make model-params`` writes the three parameter sets,
``model/halfvolt_tt.svh`` (the default), ``model/halfvolt_ss_cold.svh`` and
``model/halfvolt_ff_hot.svh``. A chip's build selects one with
``-DHALFVOLT_PARAMS='"halfvolt_ss_cold.svh"'``.

==================================== ==========================================================
Condition                            Output
==================================== ==========================================================
VDD - VSS under 0.5 V, or EN = 0     VREF = VSS, IBIAS = 0
EN unknown or floating               VREF and IBIAS NaN
TRIM or VSEL bit unknown with EN = 1 VREF and IBIAS NaN
VSEL changed while EN = 1            VREF and IBIAS NaN until EN next falls
VDD - VSS from 0.5 to 1.62 V or over VREF and IBIAS NaN, outside the operating conditions
1.98 V, with EN = 1
EN = 1 and VDD in range              VREF = VSS and IBIAS = 0 for START_US (40 us) after EN or
                                     the supply enters the range, then the settled values
==================================== ==========================================================

A drop of EN or of the supply restarts the start-up delay. START_US is the worst settling of the
start-up rows of both modes (37.7 us at ss_cold with VSEL high in the sign-off run of 2026-12-25,
extracted core; 36.1 us in the CI run) rounded up, and is not fitted.

The model bench (``benches/model.tcl``, bench ``model`` of ``signoff/halfvolt.toml``) runs the
blocks and fits their parameters (``analysis/model_fit.py``), runs the whole circuit with the core
extracted at code 100, in the mode that the row's ``at = {vsel = 1}`` sets or with VSEL low, over
-40 to 85 C by 5 C with the phases held and at -40, 0, 25, 55 and 85 C with its own clock, fits Vos,
runs the model in Icarus, and prints the largest distance of VREF from the clocked runs
(model.vref_error_mv), the largest distance of IBIAS in percent of the circuit's
(model.ibias_error_pct) and the model's VREF at 27 C (model.vref_mv). The runs at 0 and 55 C are
not in Vos's fit, so they are where the distance is found. In the model bench's runs of ``make
model-params`` (2026-12-26, core extracted) the largest distance is 0.327, 0.359 and 0.198 mV at
tt, ss_cold and ff_hot with VSEL low, against the 2 mV of model_agreement, and 0.410, 0.581 and
0.445 mV with VSEL high, against the 3.6 mV of model09_agreement; IBIAS lies within 0.05 to 0.09%.
Vos is -0.31, -0.15 and -0.61 mV at 27 C at tt, ss_cold and ff_hot. Without Vos the model lies
within 0.40 to 0.44 mV of the circuit with the phases held (1.33 mV at most with VSEL high). It
leaves out the amplifiers' other offsets and finite gain and reads its resistors from the
schematic cells. Its temperature curvature follows the circuit's.

The model's own testbench (``tests/model/halfvolt_tb.sv``) runs under ``make test`` for each of the
three parameter sets. It checks the start-up delay, that the codes move VREF in order by about one
step each (5.5 mV at 27 C in the model with the tt parameters), that EN low gives zero and an
unknown or floating EN an unknown output, that a supply step moves VREF by the line sensitivity and
restarts nothing, that VSEL set while EN is low gives 1.78 to 1.82 times the 0.5 V level, that
VSEL changed with EN high or unknown gives an unknown output until EN falls, that an unknown trim
bit and an out-of-range supply give an unknown output, and that VREF at the flattest code stays
within the drift limit over temperature.

Layout
------

.. image:: hv_core_layout.png

hv_core is 161.0 by 192.4 um (30,976 um2), drawn by ``make layout`` from the Magic scripts in
``layout/``. The 3x3 pnp array has D1 at its centre, the four D2 units on its edges and dummies at
its corners. The resistor units stand in three rows at one pitch and orientation with dummies at
every row end, R1 in the centre of the middle row, R2 on both sides of it, then R3 + R4 and R5 at
both ends. C_F is four MIM plates over the upper two resistor rows, their bottom plates on VSS. The
PMOS copies share one row with D2, D1 and the PTAT string copy at its centre and the clock's copy
outermost. A1's input and load pairs are each drawn ABBA, and each of its choppers is drawn with one
phase's switches the mirror image of the other's. P1 and P2 run on levels of their own, shielded
by VSS, clear of the diodes and of A1's inputs. Every port is on metal3 at the bottom edge, A1O at
the top. The other blocks, hv_clock among them, are not drawn yet.

Known limits and open items
---------------------------

The list of open items is ``signoff/pending``; CI prints it at the end of every run.

- At ss_cold A1 regulates up to about three times its own clock rate (6 MHz), since its pfet output
  switches sit near threshold there.
- hv_core covers 30,976 um2, 3% over the 0.03 mm2 that the architecture budgets for it; the
  chopper's switches, input capacitors and shielded clock lines added about 4,400 um2.
- The noise figures are from .noise with A1's phases held, an estimate for the chopped circuit:
  ngspice has no periodic noise analysis. They count the pair's flicker noise at 100 kHz, which
  the chopper moves to f_chop.
- The drift limit holds at each part's flattest code. A one-reading trim at room temperature
  trims the level only, and at code 100 one of the 20 mismatch samples at tt read 85.7 ppm/C, over
  80 ppm/C (Trim procedure, run before the output modes were added).
- At ff_hot the block runs through a dip of VDD to 1.0 V, and VREF rises to 717 mV on the supply's
  return.
- The supply monitor has no hysteresis. A supply that stays within a few mV of its trip can leave
  the block partly on; a latch that was tried sent the noise and supply-rejection benches'
  operating points into the off state at ss_cold (design notes).
- VSEL must not change while EN is high.
- A2's phase margin comes within 0.4 degrees of its row at ff, -40 C, 1.98 V with the passives low,
  a crossing outside the sign-off's corners (README).
- The model's Vos is fitted at code 100 and each corner's own supply; it holds no
  dependence of the residual on VDD. It leaves out the amplifiers' other offsets and finite gain;
  its start-up is a fixed delay, and it has no noise, no supply ripple response and no mismatch.
- With its own clock the chopped A1's residual offset moves with temperature, so the chip's drift
  as it runs is higher than the drift rows', which hold the phases: 45.0 to 91.3 ppm/C at code 100
  over the three corners (CI run of acaae61, model bench, core extracted), against 23.8 and 24.0
  ppm/C at the best code with the phases held at tt and ff_hot. With the own clock the flattest
  code is 010 at 9.5 ppm/C at tt, 010 at 13.4 ppm/C at ss_cold and 011 at 6.6 ppm/C at ff_hot
  (``make drift-clocked``, 2026-12-26, core extracted), which sets VREF 9 to 11 mV under code 100:
  the residual breaks the one code for level and slope that the technique promises.
- hv_clock runs at 2.16 MHz at ss_cold and 6.1 MHz at ff_hot (CI run of acaae61, hv_clock as its
  schematic); A1 still regulates at three times
  its ss_cold rate and at 13 MHz at ff_hot (schematic).
- Only hv_core is drawn. The decoder, the select gates, A2, A3, the bias branch, the start-up and
  the enable circuits are simulated as schematics with estimated wire loads.
- The trim search, with the block's first synthesised logic, is not built; the code is set on
  static pins.
