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
