`timescale 1ns / 1ps

// parameters of one corner, fitted by the model bench; typical unless the chip's build names another
`ifndef HALFVOLT_PARAMS
`define HALFVOLT_PARAMS "halfvolt_tt.svh"
`endif

module halfvolt #(
`include `HALFVOLT_PARAMS
  ,
  // worst settling of the start-up rows of both output modes with the core extracted, rounded up
  parameter real START_US = 40.0
) (
  input  real  VDD,
  input  real  VSS,
  input  logic EN,
  input  logic VSEL,
  input  logic TRIM0,
  input  logic TRIM1,
  input  logic TRIM2,
  output real  VREF,
  output real  IBIAS
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real ZERO_CELSIUS = 273.15;
  localparam real REFERENCE = 27.0;
  localparam real SHARE_UNITS = 4.0;

  // operating conditions; below VDD_OFF the block is unpowered
  localparam real VDD_OFF = 0.5;
  localparam real VDD_MIN = 1.62;
  localparam real VDD_MAX = 1.98;

  // die temperature in C, set by the chip's testbench
  real temperature = 27.0;

  real supply;
  logic running;
  logic ready = 1'b0;
  realtime rise_time;
  integer starts = 0;
  integer wake = 0;

  // VSEL changed while EN was high: VREF unknown until EN next falls
  logic select_upset = 1'b0;
  logic last_select = 1'bx;

  function automatic real r1_at(input integer code);
    case (code)
      0: r1_at = R1_0;
      1: r1_at = R1_1;
      2: r1_at = R1_2;
      3: r1_at = R1_3;
      4: r1_at = R1_4;
      5: r1_at = R1_5;
      6: r1_at = R1_6;
      default: r1_at = R1_7;
    endcase
  endfunction

  function automatic real drift(input real delta, input real first, input real second);
    drift = 1.0 + first * delta + second * delta * delta;
  endfunction

  function automatic real thermal_voltage(input real celsius);
    thermal_voltage = BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE;
  endfunction

  // A1's residual offset with its own clock, referred to its inputs: the output chopper exchanges
  // the first-stage output and the mirror gate at f_chop, and both move with temperature
  function automatic real a1_residual(input real celsius);
    real delta;
    delta = celsius - REFERENCE;
    a1_residual = A1_OS_0 + A1_OS_1 * delta + A1_OS_2 * delta * delta;
  endfunction

  // PTAT current, (VT ln(N k1) + A1's residual) / R1(code)
  function automatic real ptat_current(input real celsius, input integer code);
    real delta;
    delta = celsius - REFERENCE;
    ptat_current = (thermal_voltage(celsius) * (LNN_0 + LNN_1 * delta + $ln(K1_0 + K1_1 * delta))
                    + a1_residual(celsius))
                   / (r1_at(code) * drift(delta, R1_TC1, R1_TC2));
  endfunction

  // the 0.5 V tap, (R3 + R4) (kc VBE / R2 + kp PTAT)
  function automatic real settled_vref(input real celsius, input real vdd, input integer code);
    real kelvin, delta, thermal, ptat, block, vbe, r2, r34, kp, kc;
    kelvin = celsius + ZERO_CELSIUS;
    delta = celsius - REFERENCE;
    thermal = thermal_voltage(celsius);
    ptat = ptat_current(celsius, code);

    // D1's VBE was fitted at the current that R1 at code 100 sets, with equal copies
    block = thermal * (LNN_0 + LNN_1 * delta) / (R1_4 * drift(delta, R1_TC1, R1_TC2));
    vbe = VBE_A + VBE_B * kelvin + VBE_C * kelvin * $ln(kelvin / (REFERENCE + ZERO_CELSIUS))
          + thermal * $ln((K1_0 + K1_1 * delta) * ptat / block);

    r2 = R2_0 * drift(delta, R2_TC1, R2_TC2);
    r34 = R34_0 * drift(delta, R34_TC1, R34_TC2);
    kp = KP_0 + KP_1 * delta + KP_LINE * (vdd - VDD_FIT);
    kc = KC_0 + KC_1 * delta + KC_LINE * (vdd - VDD_FIT);
    settled_vref = r34 * (kc * vbe / r2 + kp * ptat);
  endfunction

  // the pin takes the tap, or the string's top at (R3 + R4 + R5) / (R3 + R4) of it
  function automatic real pin_vref(input real celsius, input real tap, input logic select);
    real delta;
    delta = celsius - REFERENCE;
    if (select)
      pin_vref = tap * (1.0 + R5_0 * drift(delta, R5_TC1, R5_TC2) / (R34_0 * drift(delta, R34_TC1, R34_TC2)));
    else
      pin_vref = tap;
  endfunction

  // IBIAS = 4 (VREF / R_B + share), A3 reading the tap in both modes
  function automatic real settled_ibias(input real celsius, input real vref, input integer code);
    real delta;
    delta = celsius - REFERENCE;
    settled_ibias = SHARE_UNITS * (vref / (RB_0 * drift(delta, RB_TC1, RB_TC2))
                                   + (SHARE_0 + SHARE_1 * delta) * ptat_current(celsius, code));
  endfunction

  always @* begin
    supply = VDD - VSS;
    running = (EN === 1'b1) && (supply >= VDD_MIN) && (supply <= VDD_MAX);
  end

  // start-up delay from each rising edge of EN or supply, restarted by any drop
  always @(running) begin
    ready = 1'b0;
    if (running) begin
      rise_time = $realtime;
      starts = starts + 1;
      wake <= #(START_US * 1000.0) starts;
    end
  end

  always @(VSEL, EN) begin
    if (EN === 1'b0)
      select_upset = 1'b0;
    else if (EN === 1'b1 && VSEL !== last_select && (last_select === 1'b0 || last_select === 1'b1))
      select_upset = 1'b1;
    last_select = VSEL;
  end

  always @(wake)
    if (running && ($realtime - rise_time) >= START_US * 1000.0 * 0.999)
      ready = 1'b1;

  always @* begin
    real vref;
    if (supply < VDD_OFF || EN === 1'b0) begin
      VREF = VSS;
      IBIAS = 0.0;
    end else if (EN !== 1'b1 || (^{TRIM2, TRIM1, TRIM0, VSEL} === 1'bx) || select_upset || !running) begin
      VREF = 0.0 / 0.0;
      IBIAS = 0.0 / 0.0;
    end else if (!ready) begin
      VREF = VSS;
      IBIAS = 0.0;
    end else begin
      vref = settled_vref(temperature, supply, {TRIM2, TRIM1, TRIM0});
      VREF = VSS + pin_vref(temperature, vref, VSEL);
      IBIAS = settled_ibias(temperature, vref, {TRIM2, TRIM1, TRIM0});
    end
  end

endmodule
