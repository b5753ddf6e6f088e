# rosa-halfvolt

rosa-halfvolt is a 500 mV voltage reference with a 10 uA temperature-stable bias current, a SKY130
hard block for a sub-1 V buck converter and the bias network of a low-power radio. It runs from one
supply of 1.62 to 1.98 V over -40 to 85 C.

The reference uses fractional VBE amplification (Sakurai and Sugimoto, "The Realization of an
Area-Efficient CMOS Bandgap Reference Circuit with Less than 1.25 V of Output Voltage Using a
Fractional VBE Amplification Scheme", section 4). A1 holds a PTAT core in which D1 and the four
units of D2 carry equal currents, so R1 carries VT ln 4. A2 copies the VBE of D1 onto R2 through a
PMOS device. Matched PMOS devices copy both currents into the string R3 + R4, so that

    VREF = (R3 + R4) * (VBE / R2 + VT ln 4 / R1)

with R2/R1 near 15.2 setting the zero-TC point and (R3 + R4)/R2 near 0.405 setting the level. A
3-bit code selects one of eight sense taps on R1 and moves slope and level together. A3 forces VREF
across R_B, a PTAT share of the core current is sunk from the top of R_B to cancel the resistors'
temperature coefficient, and a 1:4 cascode mirror delivers IBIAS.

## Block diagram

    VDD ----+-------------------+------------------+------------------+
            |                   |                  |                  |
       hv_mirror (PG, CG)    hv_a1 (PG)         hv_a2 (CG)         hv_a3 (BG)
            |  |  |  |          ^ A, TB            ^ A, R2T           ^ VREF, RB
            v  v  v  v          |                  |                  |
       hv_diodes  hv_resistors -+---- hv_trim <-- TRIM[2:0]         hv_ibias --> IBIAS
       D1, 4 x D2 R1 taps, R2, R3 + R4 ---------> VREF
       hv_startup sinks PG and CG until the core conducts; hv_enable holds it all off while EN is low

hv_diodes, hv_resistors, hv_trim, hv_mirror and hv_a1 form hv_core, the block that is drawn as one
layout. Every cell is one hand-written SPICE subcircuit in `cells/`; `cells/hv_resistors.spice` is
written by `cells/hv_resistors.tcl`. `cells/halfvolt.spice` holds hv_core, halfvolt_open (every
amplifier output brought out apart from its load, with the estimated wire loads) and halfvolt.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and the diodes' collectors |
| EN | input | 1 runs the block; 0 turns every branch off, pulls VREF to VSS and stops IBIAS |
| TRIM0, TRIM1, TRIM2 | input | static code, 100 untrimmed; one step moves R1 by about 2.5% |
| VREF | output | 500 mV into 5 pF and a comparator gate |
| IBIAS | output | 10 uA sourced into a node held between 0.3 and 1.2 V |

## Results

RESULTS

## Use

The sign-off tool `signoff` is needed; it is installed on the project's machines, and its last line
is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
list of open items in `signoff/pending`. ngspice, Tcl and Python 3 are needed as well.

Power-up at the typical corner, printing VREF and IBIAS:

    make powerup

The tests:

    make test

Both install the Python packages of `requirements.txt` first. Other targets: `make sim BENCH=drift
CORNER=ss_cold` runs one bench at one corner, `make signoff` runs the whole sign-off, and `make
pending` prints the open items. CI runs `.ci/run`, which builds the generated netlist, runs `make
test` and then `signoff run` on every configuration in `signoff/`.

## Benches

Each bench is a plain ngspice deck in `benches/` that instantiates halfvolt (halfvolt_open for
stability), drives TRIM and EN through 1 kohm, loads VREF with a 5 pF MIM capacitor and an
nfet_01v8 gate and holds the IBIAS node at 0.75 V. Every bench powers the block up in a transient
first. Decks that need an operating point then issue `reset` and start from node sets. The Python
in `analysis/` reads the data that a deck writes and prints its figures. It prints a failing
figure whenever VREF leaves 450 to 550 mV or D1 carries under 0.5 uA, so the zero-current state
never passes.

| bench | run | figures |
|---|---|---|
| powerup | 10 us supply ramp from zero, 150 us | vref_mv, ibias_ua, idd_ua, settle_us |
| enable | EN raised at 60 us, dropped for 2 us and for 200 us | settle_us, vref_mv, idd_off_ua |
| line | VDD ramped from 1.62 to 1.98 V over 200 us after power-up | mv_per_v |
| ibias | .dc over -40 to 85 C by 5 C and the load node 0.3 to 1.2 V | change_pct |
| drift | .dc over -40 to 85 C by 5 C at every code, box method, best code confirmed by power-up at -40 and 85 C | ppm, code, within_120ppm |
| stability | loop gain of each amplifier by series injection on halfvolt_open | pm_a1_deg, pm_a2_deg, pm_a3_deg |
| noise | .noise on VREF | vref_nv |
