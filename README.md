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

Every figure below comes from the schematic, with estimated wire loads and no layout, in the
sign-off run that `.ci/run` made on a clean clone on 2026-12-25 (`signoff run
signoff/halfvolt.toml`, verdict SIGNOFF OPEN with model_agreement open). That run took 8 minutes
on 8 cores, 57 CPU minutes. Worst is the value furthest towards the limit over the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives
low).

| row | limit | worst | at | range over corners or samples |
|---|---|---|---|---|
| vref_typical | 495 to 505 mV | 500.74 mV | tt | |
| vref_corners | 485 to 515 mV | 500.74 mV | tt | 499.59 to 500.74 mV |
| ibias_typical | 9.7 to 10.3 uA | 9.944 uA | tt | |
| ibias_corners | 7.5 to 12.5 uA | 11.313 uA | ff_hot | 8.853 to 11.313 uA |
| vref_spread, 30 mismatch samples, code 100 | 475 to 525 mV | 509.62 mV | ss_cold | 491.01 to 509.62 mV |
| drift, best code | at most 80 ppm/C | 19.1 ppm/C | ff_hot | 18.1 to 19.1 ppm/C, code 100 at each corner |
| line_regulation | at most 5 mV/V | 0.21 mV/V | ff_hot | 0.13 to 0.21 mV/V |
| ibias_change | at most 10% | 0.90% | ss_cold | 0.76 to 0.90% |
| pm_a1 | at least 50 deg | 62.6 deg | ff_hot | 62.6 to 66.2 deg |
| pm_a2 | at least 50 deg | 67.1 deg | ff_hot | 67.1 to 73.9 deg |
| pm_a3 | at least 50 deg | 102.3 deg | ff_hot | 102.3 to 105.1 deg |
| startup | at most 50 us | 15.7 us | ss_cold | 11.6 to 15.7 us |
| supply_current, less IBIAS | at most 45 uA | 30.0 uA | tt | |
| enable_settle (own row) | at most 50 us | 7.3 us | ss_cold | 3.6 to 7.3 us |
| enable_vref (own row) | 485 to 515 mV | 500.74 mV | tt | 499.59 to 500.74 mV |
| model_agreement | at most 2 mV | not measured | | the model is not built yet |
| drift_yield, stretch, 20 samples | at least 0.95 | 1.0 | tt | |
| noise at 100 kHz, stretch | at most 300 nV/rtHz | 372.5 nV/rtHz, missed | ff_hot | 327 to 373 nV/rtHz |

The planted fault a1_inputs_swapped (A1's inputs exchanged in hv_core) is caught by vref_typical:
VREF runs away to 1108.7 mV at tt. The rows for the extracted core (vref_spread, drift,
drift_yield, model_agreement) are judged on the schematic until hv_core is drawn, and the list of
open items in `signoff/pending` says so.

The shortest benches were also run outside CI at the crossings of the ranges, by `make crossings`
on 2026-12-25 (schematic). Every figure held its row.

| crossing | VREF | IBIAS | settling | pm A1, A2, A3 |
|---|---|---|---|---|
| ss, -40 C, 1.98 V, passives high | 499.98 mV | 8.85 uA | 14.2 us | 66.5, 74.9, 106.8 deg |
| ff, 85 C, 1.62 V, passives low | 499.52 mV | 11.31 uA | 13.1 us | 62.5, 66.6, 101.2 deg |
| ss, -40 C, 1.62 V, passives low | 499.33 mV | 11.78 uA | 13.3 us | 61.8, 60.8, 90.4 deg |
| ff, 85 C, 1.98 V, passives high | 500.27 mV | 8.50 uA | 14.8 us | 67.5, 77.5, 114.3 deg |
| ss, 85 C, 1.62 V, passives high | 500.34 mV | 8.81 uA | 15.3 us | 67.6, 77.3, 108.1 deg |
| ff, -40 C, 1.98 V, passives low | 499.09 mV | 11.34 uA | 11.7 us | 61.1, 60.0, 98.5 deg |

## Design values

| item | value |
|---|---|
| resistor unit | res_high_po, w = 1 um, l = 14 um, about 4.93 kohm |
| R1 at code 100 | 5.125 units (four units and nine eighth-unit steps), about 25.3 kohm |
| R2 | 76 units, R2/R1 = 14.8 |
| R3 + R4 | 16 + 15 units, (R3 + R4)/R2 = 0.408 |
| trim step | one eighth of a unit, about 2.4% of R1 |
| mirror unit | 100 kohm of res_high_po under a 20/2 pfet_01v8 |
| R_B | 203 kohm of res_high_po and 32 kohm of res_generic_po |
| A1, A2, A3 | two-stage Miller; A1 and A2 with nfet_01v8_lvt pairs, A3 with a pfet_01v8_lvt pair |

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
