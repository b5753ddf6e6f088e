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

hv_diodes, hv_resistors, hv_trim, hv_mirror and hv_a1 form hv_core, the drawn and extracted core.

Ports
-----

=================== ========= ===============================================================
Port                Direction Description
=================== ========= ===============================================================
VDD                 supply    1.62 to 1.98 V
VSS                 ground    substrate and the diodes' collectors
EN                  input     1 runs the block; 0 turns every branch off, pulls VREF to VSS
                              and stops IBIAS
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

@ELECTRICAL@

@SPLIT@

Typical curves
--------------

The curves are drawn by ``make plots`` (``analysis/plots.py``) from the data that the benches
write, each bench run by ``signoff sim`` with the core extracted and the other blocks as
schematics. Each picture names its run folders.

.. image:: vref_temperature_corners.png

VREF at code 100 over temperature at the three corners, from the drift bench's ``.dc`` sweep,
with the power-ups that confirm the chosen code. The ss_cold curve steps down by about 0.5 mV at
-20 C, where the sweep leaves the power-up branch (see Known limits).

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

Supply rejection of VREF, 20 log10 |vdd/vref| with the ripple at the VDD pin and the static pins
following it, from the psrr bench (no row). IBIAS's curve is its ripple relative to IBIAS,
referred to VREF's 500 mV.

@TRIM@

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
settling (16.6 us, extracted core) rounded up, and is not fitted.

The model bench (``benches/model.tcl``, bench ``model`` of ``signoff/halfvolt.toml``) runs the
blocks, fits the parameters (``analysis/model_fit.py``), runs the model in Icarus over -40 to
85 C by 5 C at code 100, runs the whole circuit with the core extracted over the same
temperatures, and prints the largest distance (model.vref_error_mv) and the model's VREF at 27 C
(model.vref_mv). @MODELFIGURES@ The model's level sits 0.3 to 0.8 mV above the circuit's: it
leaves out the amplifiers' offsets and finite gain and reads its resistors from the schematic
cells, while the extracted core reads about 0.4 mV lower than its schematic. Its temperature
curvature follows the circuit's, and its IBIAS lies within 0.23% of the circuit's at every corner
and temperature (same runs).

The model's own testbench (``tests/model/halfvolt_tb.sv``) runs under ``make test`` for each of
the three parameter sets. It checks the start-up delay, that the codes move VREF in order by
about one step each (5.5 mV at 27 C), that EN low gives zero and an unknown or floating EN an
unknown output, that a supply step moves VREF by the line sensitivity and restarts nothing, that
an unknown trim bit and an out-of-range supply give an unknown output, and that VREF stays within
the drift limit over temperature.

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

@LIMITS@
