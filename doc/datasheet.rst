rosa-halfvolt datasheet
=======================

rosa-halfvolt is a 500 mV voltage reference with a 10 uA temperature-stable bias current, built
as a SKY130 hard block for a sub-1 V buck converter and the bias network of a low-power radio. It
runs from one supply of 1.62 to 1.98 V over -40 to 85 C and draws about 30 uA besides IBIAS.

The reference adds a fraction of VBE to a PTAT term in current mode (fractional VBE
amplification, after Sakurai and Sugimoto, "The Realization of an Area-Efficient CMOS Bandgap
Reference Circuit with Less than 1.25 V of Output Voltage Using a Fractional VBE Amplification
Scheme"). A1 holds a PTAT core in which D1 and a four-unit D2 carry equal currents, so that R1
carries VT ln 4. A2 copies the VBE of D1 onto R2 through a PMOS device, and matched PMOS devices
copy both currents into the string R3 + R4:

.. code-block:: text

    VREF = (R3 + R4) * (VBE / R2 + VT ln 4 / R1)

A 3-bit code selects one of eight sense taps on R1 and moves slope and level together. A3 forces
VREF across R_B, a PTAT share of the core current is sunk from the top of R_B to cancel the
resistors' temperature coefficient, and a 1:4 cascode mirror sources IBIAS.

Block diagram
-------------

.. code-block:: text

    VDD ----+-------------------+------------------+------------------+
            |                   |                  |                  |
       hv_mirror (PG, CG)    hv_a1 (PG)         hv_a2 (CG)         hv_a3 (BG)
            |  |  |  |          ^ A, TB            ^ A, R2T           ^ VREF, RB
            v  v  v  v          |                  |                  |
       hv_diodes  hv_resistors -+---- hv_trim <-- S0..S7 <-- hv_decoder <-- TRIM[2:0]
       D1, 4 x D2 R1 taps, R2, R3 + R4 ---------> VREF --> hv_ibias --> IBIAS
       hv_startup sinks PG and CG until the core conducts; hv_enable holds it all off while EN is low
       or VDD is under its supply monitor's trip

hv_diodes, hv_resistors, hv_trim, hv_mirror and hv_a1 form hv_core, the drawn and extracted core.

Ports
-----

=================== ========= ===============================================================
Port                Direction Description
=================== ========= ===============================================================
VDD                 supply    1.62 to 1.98 V
VSS                 ground    substrate and the diodes' collectors
EN                  input     1 runs the block once VDD clears the supply monitor's trip; 0
                              turns every branch off, pulls VREF to VSS and stops IBIAS
TRIM0, TRIM1, TRIM2 input     static trim code, 100 untrimmed
VREF                output    500 mV, for a load of up to 5 pF and a comparator gate
IBIAS               output    10 uA sourced into a node held between 0.3 and 1.2 V
=================== ========= ===============================================================

Operating conditions
--------------------

======================== ======================= =====================================
Parameter                Range                   Note
======================== ======================= =====================================
Supply VDD               1.62 to 1.98 V
Temperature              -40 to 85 C
VREF load                5 pF and one gate       the benches' load
IBIAS node               0.3 to 1.2 V
EN, TRIM levels          VSS and VDD             static; TRIM is read continuously
======================== ======================= =====================================

Electrical characteristics
--------------------------

Trim code 100, VREF loaded by 5 pF and a gate, IBIAS into 0.75 V. Typical is the corner tt (1.8 V,
27 C); minimum and maximum are taken over tt, ss_cold (ss, 1.62 V, -40 C, passives high) and
ff_hot (ff, 1.98 V, 85 C, passives low). Every figure is from the sign-off run
``signoff run signoff/halfvolt.toml`` of 2026-12-25 that the README records, in which hv_core is
simulated from the netlist that Magic extracts from its layout and the other blocks are schematics
with estimated wire loads, unless the note says otherwise.

============================================ ======= ======= ======= ========== ===================
Parameter                                    Min     Typ     Max     Unit       Limit, note
============================================ ======= ======= ======= ========== ===================
VREF                                         499.31  500.55  500.55  mV         485 to 515
VREF, 30 mismatch samples at ss_cold         490.93          511.20  mV         475 to 525
VREF sigma, 300 samples at ss_cold                   5.14            mV         ``make mismatch`` [1]
VREF drift, box method, code 100             14.7    23.8    23.8    ppm/C      80 [2]
Line regulation, 1.62 to 1.98 V              0.148   0.150   0.246   mV/V       5 [3]
Supply rejection at 10 Hz                    72.5    75.9    82.8    dB         psrr bench [4]
Supply rejection at 1 MHz                    18.2    19.1    19.9    dB         psrr bench [4]
VREF noise at 100 kHz                        320.6   343.7   356.1   nV/rtHz    300, stretch, missed
IBIAS                                        8.854   9.952   11.327  uA         7.5 to 12.5
IBIAS change, -40 to 85 C, node 0.3 to 1.2 V 0.644   0.705   0.764   %          10
Supply current less IBIAS                    22.62   29.88   38.61   uA         45 at tt [5]
Supply current, EN low for 200 us            0.008   0.008   0.049   uA         [6]
Start-up from a 10 us supply ramp            12.98   14.34   16.57   us         50
Settling from EN rising                      4.96    5.88    16.64   us         50
Phase margin, A1, A2, A3                     73.4,   75.0,   75.0,   deg        50
                                             59.3,   61.5,   66.0,
                                             82.1    88.5    88.5
Gain margin, A1, A2, A3                      18.4,   18.4,   19.4,   dB         10
                                             16.3,   17.2,   18.6,
                                             12.0    12.0    12.5
Model against transistors, largest distance  0.753   0.790   0.835   mV         2, model_agreement
Model VREF at 27 C                           500.35  501.20  501.88  mV         485 to 515
============================================ ======= ======= ======= ========== ===================

[1] 300 samples of the powerup bench at ss_cold, core extracted, outside CI: mean 500.60 mV,
which leaves 4.98 sigma to 475 mV and 4.74 sigma to 525 mV.

[2] The sign-off run used the drift bench's earlier nested sweep, which at ss_cold left the
power-up state from -20 C on and read low there. The bench now solves each point on its own
(design notes) and gives 23.8, 24.4 and 22.6 ppm/C at tt, ss_cold and ff_hot, code 100 at each,
as does the model bench's temperature sweep at code 100 (``signoff sim`` of the drift bench,
2026-12-25, core extracted).

[3] At ss_cold the figure is set by a step of about 50 uV where the bench's ramp leaves 1.62 V;
the ends of the ramp give about 0.11 mV/V.

[4] 20 log10 of the magnitude of vdd/vref from the psrr bench, run by ``make plots`` on 2026-12-25 (folders
``build/plots/psrr``), core extracted. The sign-off run does not run it, as no row uses it.

[5] The specification states supply current at tt; ss_cold and ff_hot are the same run's power-up
figures.

[6] After 200 us with EN low. 50 to 60 us after a supply ramp with EN low the block still draws
0.55 uA at ss_cold, against 0.03 to 0.04 uA at the other corners, as its nodes settle.

The supply monitor added since the sign-off run moves three of these figures: start-up from a
10 us supply ramp 13.27, 15.30 and 19.15 us at ff_hot, tt and ss_cold, settling from EN rising
4.83, 5.96 and 16.89 us, and the supply current less IBIAS 30.59 uA at tt (``signoff sim`` of the
powerup and enable benches at the three corners, 2026-12-25, core extracted).

Low supply, brown-out and restart
---------------------------------

A supply monitor in hv_enable holds the block off, as EN low does, while VDD lies below its trip,
and lets it start through the start-up circuit once VDD clears it. Below the trip VREF is held at
VSS and IBIAS is off. The trip falls as the die warms, from 1.48 to 1.55 V at -40 C over the
process corners to 1.08 V at ff_hot (DC sweeps of hv_enable alone, schematic, 2026-12-25), and lies
below the operating range at every corner:

=========================== ========== ========== ========== ==================================
Figure                      ff_hot     tt         ss_cold    Note
=========================== ========== ========== ========== ==================================
Supply at which VREF works  1.15 V     1.28 V     1.48 V     lowest 10 mV step, rising and
                                                             falling alike [7]
VREF ripple, supply held    0.0006 mV  0.0004 mV  0.0001 mV  worst step from 1.0 to 1.62 V [7]
=========================== ========== ========== ========== ==================================

After a dip of the supply or a drop of EN, VREF can pass through 450 to 550 mV before the core
carries its current and then fall back before the real start, so a comparator on VREF alone can
see a false ready. Wait for the times below, which run from the start of a 10 us supply ramp from
zero, from the supply's return after 20 us at 1.0 or 0.6 V with 1 us edges, and from EN's return
after 1 us low [8]:

=============================== ======= ======= ======= ==========================================
Event, figure                   ff_hot  tt      ss_cold Note
=============================== ======= ======= ======= ==========================================
Power-up, VREF trusted after    13.2    15.2    19.2    us, within 1% and D1 over 0.5 uA from then
Power-up, VREF peak             499.3   500.6   499.7   mV
Dip to 1.0 V, trusted after     3.5     3.9     10.2    us
Dip to 1.0 V, VREF peak         1054.7  607.9   569.7   mV; at ff_hot the block runs through the dip
Dip to 1.0 V, false ready       0       0.3     1.6     us in band before VREF leaves it again
Dip to 0.6 V, trusted after     3.9     3.9     13.2    us
Dip to 0.6 V, VREF peak         552.3   568.0   539.9   mV
Dip to 0.6 V, false ready       0.5     0.6     4.7     us
EN low for 1 us, trusted after  3.6     8.9     10.7    us
EN low for 1 us, VREF peak      508.0   500.6   499.7   mV
EN low for 1 us, false ready    0       0.8     0       us
=============================== ======= ======= ======= ==========================================

VREF can therefore be trusted 20 us after the start of a 10 us supply ramp, 14 us after the supply
returns from a brown-out and 11 us after EN rises, at every corner. VREF rises to 1.05 V on the
return from a dip to 1.0 V at ff_hot; a load on VREF must bear it.

[7] lowsupply bench: VDD held 80 us at each step from 1.0 to 1.62 V and back, 10 mV apart from
1.25 to 1.5 V; ripple is the smaller peak to peak of the two halves of each step's last 40 us
(``signoff sim signoff/halfvolt.toml lowsupply --corner tt,ss_cold,ff_hot --samples 0``,
2026-12-25, core extracted).

[8] brownout bench (``signoff sim signoff/halfvolt.toml brownout --corner tt,ss_cold,ff_hot
--samples 0``, 2026-12-25, core extracted).

VREF error split
----------------

The spread of VREF before trim is split into groups of cells by ``make split``: for each group a
copy of the project is made in which the kit's mismatch is switched off in every cell outside the
group (``scripts/mismatch_copy.tcl``), and the powerup bench runs 100 mismatch samples at ss_cold
(code 100) on the schematics, because the extracted core is flat and has no cells to switch. The
kit still draws every random number, so each group's devices keep the draws of the whole run.
The record is ``doc/mismatch_split.txt``, run of 2026-12-25.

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
sigma is chance correlation between the groups' draws in 100 samples. With the core extracted,
``make mismatch`` (300 samples of the powerup bench at ss_cold) gives a sigma of 5.14 mV.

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
write, each bench run by ``signoff sim`` with the core extracted and the other blocks as
schematics. Each picture names its run folders.

.. image:: vref_temperature_corners.png

VREF at code 100 over temperature at the three corners, from the drift bench's earlier nested
``.dc`` sweep, with the power-ups that confirm the chosen code. The ss_cold curve steps down by
about 0.5 mV at -20 C, where that sweep left the power-up state (note [2]). ``make plots``
redraws it from the present bench.

.. image:: vref_temperature_codes.png

VREF at each trim code over temperature at tt.

.. image:: model_agreement.png

The real-number model against the transistors at code 100, from the model bench.

.. image:: ibias_temperature.png

IBIAS over temperature for four load node voltages at tt.

.. image:: powerup.png

.. image:: enable.png

Power-up from a 10 us supply ramp, and the enable sequence (EN raised at 60 us, dropped for 2 us
and for 200 us).

.. image:: loop_gain.png

Loop gains of A1, A2 and A3 at tt, each loop broken at its amplifier's output with the other two
closed (Middlebrook's combination of voltage and current injection).

.. image:: noise.png

VREF noise density.

.. image:: line.png

VREF against supply from 1.62 to 1.98 V.

.. image:: psrr.png

Supply rejection of VREF, 20 log10 of the magnitude of vdd/vref with the ripple at the VDD pin and the static pins
following it, from the psrr bench (no row). IBIAS's curve is its ripple relative to IBIAS,
referred to VREF's 500 mV.

Trim procedure
--------------

The code selects R1's sense tap, so it moves the PTAT term's level and slope together. From one
reading at room temperature the level can be trimmed but not the slope:

1. Power the block up with TRIM = 100 at 27 C and VDD = 1.8 V, and read VREF once.
2. Add each code's step from the table to that reading, and set the code whose sum lies nearest
   500 mV.

==================== ======= ======= ======= ======= ===== ======= ======= =======
Code                 000     001     010     011     100   101     110     111
==================== ======= ======= ======= ======= ===== ======= ======= =======
Step at 27 C, mV     -20.43  -15.67  -10.68  -5.46   0     +5.73   +11.75  +18.08
Drift, ppm/C         122.3   88.4    54.2    25.4    23.8  55.1    93.1    132.2
==================== ======= ======= ======= ======= ===== ======= ======= =======

The steps and drifts are from the drift bench at tt without mismatch, core extracted. ``make
trim`` applies the procedure to the drift bench's 20 mismatch samples at tt (``signoff sim
signoff/halfvolt.toml drift --corner tt --samples 20``, core extracted; record
``doc/trim_procedure.txt``, run of 2026-12-25):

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
slope, so the reading correlates with the slope at code 100 by only -0.28. Where the drift limit
matters more than the level, keep code 100, or pick the flattest code from readings at two
temperatures (no such procedure has been run here).

Real-number model
-----------------

``model/halfvolt.sv`` is a real-number SystemVerilog model of halfvolt for chip simulations. It
has the ports of the block: VDD, VSS, VREF and IBIAS are ``real``, EN and TRIM0 to TRIM2 are
``logic``. The die temperature is the model's variable ``temperature`` in C (27 unless the
testbench sets it, for example ``dut.temperature = 85.0``). The model needs no synthesis and runs
in Icarus Verilog with ``-g2012``.

It computes the design's equations:

.. code-block:: text

    IP    = VT (ln N + ln k1) / R1(code, T)
    VBE   = VBE(T) of D1 at its own current
    VREF  = (R3 + R4)(T) * (kc VBE / R2(T) + kp IP)
    IBIAS = 4 (VREF / R_B(T) + share IP)

with kp and kc moving with VDD by the copies' line sensitivity. Every parameter comes from block
simulations that the model bench makes at each corner: D1 and the D2 array at the core current
over temperature (VBE(T) as a + bT + cT ln(T/Tr), and ln N from their difference), R1 at each
tap, R2 and the string over temperature, the PMOS copies' ratios with their gates swept through
their working points at VDD and VDD + 0.1 V, and the bias branch's IBIAS at two levels of R_B's top.
``make model-params`` writes the three parameter sets, ``model/halfvolt_tt.svh`` (the default),
``model/halfvolt_ss_cold.svh`` and ``model/halfvolt_ff_hot.svh``. A chip's build selects one with
``-DHALFVOLT_PARAMS='"halfvolt_ss_cold.svh"'``.

==================================== ==========================================================
Condition                            Output
==================================== ==========================================================
VDD - VSS under 0.5 V, or EN = 0     VREF = VSS, IBIAS = 0
EN unknown or floating               VREF and IBIAS NaN
TRIM bit unknown with EN = 1         VREF and IBIAS NaN
VDD - VSS from 0.5 to 1.62 V or over VREF and IBIAS NaN, outside the operating conditions
1.98 V, with EN = 1
EN = 1 and VDD in range              VREF = VSS and IBIAS = 0 for START_US (20 us) after EN or
                                     the supply enters the range, then the settled values
==================================== ==========================================================

A drop of EN or of the supply restarts the start-up delay. START_US is the start-up row's worst
settling (16.6 us at ss_cold in the sign-off run, extracted core, and 19.2 us with the supply
monitor) rounded up, and is not fitted.

The model bench (``benches/model.tcl``, bench ``model`` of ``signoff/halfvolt.toml``) runs the
blocks, fits the parameters (``analysis/model_fit.py``), runs the model in Icarus over -40 to 85 C
by 5 C at code 100, runs the whole circuit with the core extracted over the same temperatures, and
prints the largest distance (model.vref_error_mv) and the model's VREF at 27 C (model.vref_mv). In
the sign-off run, with the core extracted, the largest distance is 0.790, 0.835 and 0.753 mV at tt,
ss_cold and ff_hot against the 2 mV of model_agreement, and the model's level sits 0.3 to 0.8 mV
above the circuit's. The model leaves out the amplifiers' offsets and finite gain and reads its
resistors from the schematic cells, and the extracted core reads 0.36 mV lower than its schematic at
tt (500.55 against 500.91 mV at 27 C, model bench with and without ``--schematic``). Its temperature curvature follows the
circuit's, and its IBIAS lies within 0.23% of the extracted circuit's at every corner and
temperature (the model bench's runs of ``make plots``, which give the same distances as the sign-off
run).

The model's own testbench (``tests/model/halfvolt_tb.sv``) runs under ``make test`` for each of the
three parameter sets. It checks the start-up delay, that the codes move VREF in order by about one
step each (5.5 mV at 27 C in the model with the tt parameters), that EN low gives zero and an
unknown or floating EN an unknown output, that a supply step moves VREF by the line sensitivity and
restarts nothing, that an unknown trim bit and an out-of-range supply give an unknown output, and
that VREF stays within the drift limit over temperature.

Layout
------

.. image:: hv_core_layout.png

hv_core is 131.0 by 182.6 um (23,921 um2), drawn by ``make layout`` from the Magic scripts in
``layout/``. The 3x3 pnp array has D1 at its centre, the four D2 units on its edges and dummies at
its corners. The resistor units stand in three rows at one pitch and orientation with dummies at
every row end, R1 in the centre of the middle row and R2 on both sides of it. The PMOS copies share
one row with D2, D1 and the PTAT string copy at its centre, and A1's input and load pairs are each
drawn ABBA. Every port is on metal3 at the bottom edge, A1O at the top. The other blocks are not
drawn yet.

Known limits and open items
---------------------------

The list of open items is ``signoff/pending``; CI prints it at the end of every run.

- VREF noise at 100 kHz misses its stretch row (300 nV/rtHz): 320.6 to 356.1 nV/rtHz after three
  recorded attempts (design notes). The remainder is set by the core's 1.5 uA branches, and
  meeting the row would take about 1.5 times the core currents, near the 45 uA supply limit. The
  row gates nothing.
- The line bench's figure at ss_cold is set by a step at the start of its window and errs high.
- The drift limit holds at each part's flattest code. A one-reading trim at room temperature
  trims the level only, and at code 100 one of the 20 mismatch samples at tt reads 85.7 ppm/C,
  over 80 ppm/C (Trim procedure).
- The model leaves out the amplifiers' offsets and finite gain and reads 0.3 to 0.8 mV above the
  circuit; its start-up is a fixed delay, and it has no noise, no supply ripple response and no
  mismatch.
- Below the supply monitor's trip the block is off. A supply hovering within a few mV of the trip
  can leave the block partly enabled, as the monitor has no hysteresis.
- A 1 us return of the supply from 1.0 V at ff_hot lifts VREF to 1.05 V for about 3 us.
- Only hv_core is drawn. The decoder, A2, A3, the bias branch, the start-up and the enable
  circuits are simulated as schematics with estimated wire loads.
- The block has no clocked logic, so it has no logic flow or logic fault.
