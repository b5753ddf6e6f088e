Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults that they could show. Each serious fault below is
fixed in the circuit or the benches, and no limit was eased.

Serious faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A PTAT share sourced by a PMOS into the top of R_B is subtracted from A3's device, so the
       two temperature slopes add and IBIAS moves by 13% over the range.
     - serious
     - The share is turned round in an NMOS mirror (hv_ibias) and sunk from the top of R_B, so
       A3's device carries VREF/R_B plus the share. R_B is 235 kohm.
     - ibias bench (ibias_change), powerup bench (ibias_typical, ibias_corners)
   * - At ss, 1.62 V and -40 C the inputs of A1 and A2 sit at 0.81 V. A pfet_01v8 load of W/L = 5
       leaves the LVT pair 0.12 V or less of VDS, so the pair leaves saturation and the gain that
       line regulation and offset rely on is lost.
     - serious
     - The first-stage loads of hv_a1 and hv_a2 drop at most 1.10 V at that corner.
     - powerup and line benches at ss_cold
   * - A power-up transient for each drift point is 208 transients a run, and one drift run can
       pass the 30-minute limit.
     - serious
     - One power-up, then one .dc temperature sweep a code from .nodeset values, with the
       zero-state guard. The flattest code is confirmed by power-up transients at -40 and 85 C.
     - drift bench, and the time of the whole sign-off run
   * - R2/R1 of 15.8 came from a constant-current VBE slope. At a PTAT current the slope is
       1.81 mV/K, which put the ss_cold centre at 492 mV and the spread too close to 475 mV.
     - serious
     - R2/R1 = 15.2 and (R3 + R4)/R2 = 0.405 as the starting point, tuned in simulation so that
       the centre stays within 3 mV of 500 mV.
     - vref_corners, vref_spread
   * - No bench restarted the block from EN with VDD up. A start-up that acts only on the supply
       ramp, or one that reads the slowly discharging node A, never restarts or takes
       milliseconds.
     - serious
     - hv_startup senses a current copied from PG and is armed by EN through hv_enable. The
       enable bench raises EN after power-up and drops it for 2 us and for 200 us.
     - enable bench (enable_settle, enable_vref)
   * - The five cells of the drawn core are not instantiated as one block, so rows meant for the
       extracted core could pass on the schematic leaves, and joining A1's output to PG inside
       the layout would leave no place to break A1's loop.
     - serious
     - hv_core is a subcircuit of the five cells with separate pins for A1's output and PG.
       halfvolt_open instantiates it and halfvolt joins the two pins.
     - stability bench (pm_a1), and the layout's LVS when hv_core is drawn

Minor faults
------------

- The trim step is 2.3 mV of slope over the range, not 1 mV, so the range is -9.1 to +6.8 mV and
  the drift budget is 33 ppm/C (drift bench).
- A pass-gate tree at a 0.81 V tap is almost off at ss_cold. hv_trim has a 3-to-8 decoder and one
  nfet_01v8_lvt switch in the path, under 5 kohm there (stability and noise benches).
- .ac and .noise solve their own operating point and could sit in the zero state. They start from
  .nodeset values, and every bench prints a failing figure when VREF leaves 450 to 550 mV or D1
  carries under 0.5 uA. The loops are broken on halfvolt_open (stability, noise).
- The start-up sinks current from PG and CG rather than injecting it (powerup).
- The noise budget lacked the diodes, the string, R2 and the trim switch (noise, a stretch row).
- gm*R2 of the CTAT device held A2's bandwidth low and start-up near 47 us. The CTAT devices are
  degenerated (powerup at ss_cold and ff_hot).

Review of the first whole circuit
---------------------------------

The landed circuit was read device by device against the kit's generators and the sign-off
command's rules, and its benches' data were examined, before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The units of R1, R2, R3 and R4 were res_high_po w = 1 and the trim steps w = 2. The kit's
       generator makes only 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the core could not be drawn as
       simulated and LVS would not match.
     - serious
     - Every unit is w = 1.41, l = 20 and every trim step w = 1.41, l = 1.44, with the unit counts
       kept. Code 100 stays the flattest code and within 3 mV of 500 mV at every corner (499.31
       to 500.55 mV with the core extracted, in the sign-off run named in the README).
     - LVS of hv_core, drift and vref_corners on the extracted core
   * - A1's gain margin was 6.5 to 8.1 dB (stability data of the first circuit's sign-off run,
       schematic), and extraction adds load on PG. The phase-margin row
       alone does not see it.
     - serious
     - The stability bench prints gm_a1_db, gm_a2_db and gm_a3_db, with rows of the project's own
       at 10 dB. The margin was set by PG reaching A1's output through its bias sink, whose gate is
       now filtered. The margin is 16.3 to 16.9 dB on the schematic (``signoff sim`` of the
       stability bench) and 18.4 to 19.4 dB with the core extracted (the sign-off run named in
       the README).
     - stability bench, rows gm_a1, gm_a2 and gm_a3
   * - Benches probed D1's current and set a node inside hv_core. The extracted core is flat, so
       such a probe finds nothing and voids the run.
     - serious
     - hv_core brings the source of D1's PMOS out as the port SD1, and benches probe and set
       nodes only at the halfvolt_open level.
     - every bench with the core extracted
   * - Once hv_core is simulated from its layout, a fault that swaps A1's inputs in the schematic
       alone changes nothing that is simulated.
     - serious
     - The planted fault swaps A2's inputs, which stays schematic.
     - fault a2_inputs_swapped, caught by vref_typical
   * - In a configuration of kind analog a listed cell without a layout fails its rows.
     - serious
     - signoff/hv_core.toml lists hv_core alone, and the deck includes the other blocks'
       schematic files itself.
     - vref_extracted in signoff/hv_core.toml
   * - The drift bench's nested ``.dc`` fell back to ngspice's transient operating point at
       ss_cold, -25 C, and carried a state that no power-up reaches to every later point: code 100
       read up to 0.70 mV low, 14.7 ppm/C against 24.4 ppm/C from power-ups. On mismatch samples,
       points at the zero state or near 1 V on codes that were not chosen failed samples whose
       chosen curve was right, and the 1 mV confirmation let 0.7 mV through.
     - serious
     - Every point is an operating point of its own, a point outside the working state is solved
       again by a power-up, and the flattest code is confirmed by power-ups at -40, 25 and 85 C
       within 0.1 mV. A code that disagrees is set aside for the next, and a power-up outside the
       working state fails the sample. Code 100 now reads 24.4 ppm/C at ss_cold (``signoff sim``
       of the drift bench, core extracted).
     - drift bench at tt, ss_cold and ff_hot (drift, drift_yield), and ``make drift-yield``

Minor faults of this review, each with its fix and the run that covers it:

- The 48-device trim decoder had no matching need inside the drawn core. It is the cell
  hv_decoder outside the core, and sends the eight switch gates in (LVS of hv_core).
- The idle clamps' pfet_01v8 w = 0.42, l = 20 stopped a plain ngspice run of the kit's library
  at ss with a negative Pclm. They are w = 0.5, l = 20 (``make plain``).
- 30 mismatch samples understate the spread at ss_cold. ``make mismatch`` runs 300 samples of the
  powerup bench there, to hold sigma at most 6 mV with 4 sigma to each limit.
- The stability bench broke each loop with a series voltage source alone. Where the gate lines'
  impedance falls below the amplifier's output impedance, above a few MHz, that ratio reads
  high, and A3's apparent loop gain rose above unity again at 3 to 100 MHz. The bench now
  injects current as well and combines both ratios (stability bench).
- The noise stretch row was missed. Three attempts at it are recorded in the design notes.

Review of the drawn core and of the output modes
------------------------------------------------

The drawn core's landing was run again at further corners, supply events and mismatch samples,
and its netlists and benches were read. The plan for the output filter and the 0.9 V mode was read
by one more reviewer who had no part in it. Each fault is listed here with its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With VDD held at 1.32 to 1.345 V at ss_cold, below the operating range but on the way of
       every slow ramp, VREF oscillates by 205 mV with a 14 us period. A1's output falls into
       its sink's triode region, and A1's bias, taken from its own output, closes a second path
       round its loop.
     - serious
     - hv_enable holds the block off until VDD clears a supply monitor's trip, 1.48 to 1.55 V at
       -40 C and lower as the die warms. VREF ripples by at most 0.0006 mV
       at any held supply from 1.0 to 1.62 V at tt, ss_cold and ff_hot, and at fs and ss at -40
       and -20 C, against 236 mV at ss_cold and 478 mV at fs before (core extracted).
     - lowsupply bench, row lowsupply_ripple of the project's own
   * - After a brown-out or a short EN drop, VREF passes through 450 to 550 mV for some
       microseconds while D1 carries under 0.5 uA and then falls back, so a comparator on VREF
       sees a false ready; VREF overshoots on the supply's return.
     - minor
     - The datasheet states the peak of VREF during start-up and recovery and the time after
       which it can be trusted, at each corner, with the false ready. The supply monitor leaves
       the dips' figures as they were and delays the start by up to 2.6 us after power-up and
       0.3 us after EN (core extracted).
     - brownout bench, row brownout_recovery of the project's own
   * - hv_startup's comment put the worst case of its sense against its pull-down at ss_cold;
       it is at ff, -40 C and 1.98 V with the passives high, which was never simulated.
     - minor
     - The crossing is in ``make crossings`` and the comment names it. The block starts in
       18.2 us there and keeps every margin (core extracted).
     - ``make crossings``, crossing ff_cold_high_passives
   * - ``make plain`` printed 54 BSIM4 parameter warnings on five bins where the README said one,
       and it ran at ss alone.
     - minor
     - ``make plain`` runs ss_cold, tt and ff_hot from the kit's own library and counts the
       warnings by bin and by the cells that hold the devices; the README states them.
     - ``make plain``
   * - The datasheet put the model's IBIAS within 0.23% of the circuit, a figure that no
       committed script made.
     - minor
     - The model bench prints the largest IBIAS distance over temperature as
       model.ibias_error_pct.
     - model bench
   * - A1O and PG are joined at the top level 180 um apart, with no wire load.
     - minor
     - halfvolt_open carries 40 fF on A1O until the top level is drawn.
     - stability bench
   * - The noise stretch row was called out of reach after attempts that changed only the core's
       currents, while VREF is an open node of 151 kohm that a capacitor can filter.
     - minor
     - C_F, four MIM plates of 35 um (9.9 pF) over the resistor array from VREF to VSS.
     - noise bench (noise, noise09)
   * - At ss_cold and 1.62 V a pfet_01v8 and an nfet_01v8 pass gate both sit below threshold at
       the 0.9 V node.
     - minor
     - Both halves of each select gate are lvt devices (hv_select).
     - powerup bench with VSEL high at ss_cold (vref09_corners, vref09_spread)
   * - C_F of 20 pF would miss the 50 us start-up in the 0.9 V mode at ss_cold.
     - minor
     - C_F is 9.9 pF.
     - powerup bench with VSEL high (startup09)
   * - VSEL changed while the block runs shares the pin's charge with the string, so the 0.5 V tap
       and IBIAS leave their bands for about 15 us.
     - serious
     - VSEL is set while EN is low, as the datasheet states. The model gives an unknown VREF from
       a change of VSEL with EN high until EN next falls, and the enable bench changes VSEL in
       its low windows.
     - enable bench (enable_vref, enable_vref09), the model's testbench

Review of the chopped A1 plan
-----------------------------

The plan for the chopped A1 and its clock was read by one more reviewer who had no part in it.
The figures in the last column are from the CI run of 2026-12-26 on commit acaae61 that the README
names (core extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ripple budget counted the pair's offset alone at 1 MHz with the user's 5 pF. The load's
       mismatch adds about 75 nA of offset current at 3 sigma, the clock is slowest at ss_cold,
       and with C_F alone VREF would carry 0.8 mV peak to peak against the 0.5 mV row.
     - serious
     - The Miller capacitor of 4.1 pF integrates the offset current of pair and load together,
       the clock runs at 2 MHz or more at ss_cold, and the row is judged with C_F alone on the pin.
     - ripple bench at tt and ss_cold, 10 mismatch samples at each: at most 0.148 mV; row
       chop_frequency: 2.16 MHz at ss_cold (powerup bench)
   * - A pair brought to 20 uS in strong inversion needs 0.11 to 0.22 V more VGS, and with A1's
       inputs at 0.59 V at ff_hot its tail keeps 0.05 V or nothing.
     - serious
     - The pair runs in weak inversion, 1.4 uA a side in two halves of 10/4.5, 90 um2 a side.
     - powerup and stability benches at ff_hot
   * - A clock in every transient needs 15 to 30 times the time points, and CI would take 25 to
       48 minutes on 8 cores.
     - serious
     - The block's own clock runs in the powerup bench at the corners, the enable, powerdown and
       line benches and the model bench's clocked runs. The ripple bench and the powerup bench's
       mismatch samples chop A1 from a bench clock at 2 MHz from 25 us and 60 us, and every other
       bench holds the phases static (phase 1, or both phases averaged in the drift bench). One clocked power-up was
       timed first (about 270 s of CPU at tt).
     - CPU time of ``.ci/run``, recorded in the README
   * - EN low froze the relaxation oscillator's capacitor mid-ramp, so its comparator could sit
       with both devices on, 1 to 5 uA for the whole power-down.
     - serious
     - The clock is a ring on the copy with no comparator, and ENN holds P1 high and P2 low.
       The powerdown bench drops EN three times at different points of the clock's cycle.
     - row powerdown: 0.034, 0.049 and 0.106 uA at tt, ss_cold and ff_hot (powerdown bench)
   * - ngspice's default reltol allows about 0.5 mV on VREF, the size of the ripple row.
     - minor
     - The ripple bench runs at reltol 1e-5.
     - ripple bench
   * - The datasheet's restart section described the circuit before A1 was chopped.
     - minor
     - Its table says so; trust times and the overshoot above 550 mV come from the chopped run.
     - README results (CI run of 2026-12-26)
   * - With its own clock, VREF moved 6 to 8 mV/V with supply and sat 3 to 4 mV under the model.
     - serious
     - 2.3 um drive fingers; ring rate flat in VDD; model carries A1's residual.
     - line and model benches
   * - The trim procedure advised keeping code 100 for drift; with A1 chopped it drifts 91.3 ppm/C
       at ss_cold.
     - minor
     - The flattest code, from readings at two temperatures; the table adds each code's drift with
       the own clock.
     - ``make drift-clocked`` records
