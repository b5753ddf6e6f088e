`timescale 1ns / 1ps

module halfvolt_tb;
  real vdd, vss, vref, ibias;
  logic enable, select;
  logic [2:0] trim;
  integer errors = 0;
  integer code;
  real levels[0:7];
  real pitch, cold, hot, previous, low_mode, flattest;

  halfvolt dut (
    .VDD(vdd), .VSS(vss), .EN(enable), .VSEL(select), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]),
    .VREF(vref), .IBIAS(ibias)
  );

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors = errors + 1;
      $display("FAIL %s: VREF %g, IBIAS %g at %0t", what, vref, ibias, $time);
    end
  endtask

  function automatic bit unknown(input real value);
    unknown = value != value;
  endfunction

  initial begin
    vss = 0.0;
    vdd = 0.0;
    trim = 3'b100;
    select = 1'b0;
    enable = 1'b1;
    #1000;
    check(vref == 0.0 && ibias == 0.0, "unpowered block gives zero");

    // start-up
    vdd = 1.8;
    #1000;
    check(vref == 0.0, "VREF held during start-up");
    #(dut.START_US * 1000.0);
    check(vref > 0.485 && vref < 0.515, "VREF settles at code 100");
    check(ibias > 7.5e-6 && ibias < 12.5e-6, "IBIAS settles near 10 uA");

    // trim codes in order, about one step each
    for (code = 0; code < 8; code = code + 1) begin
      trim = code;
      #100;
      levels[code] = vref;
    end
    pitch = (levels[7] - levels[0]) / 7.0;
    $display("trim step %.3f mV, code 000 %.2f mV, code 111 %.2f mV", pitch * 1e3, levels[0] * 1e3, levels[7] * 1e3);
    check(pitch > 3e-3 && pitch < 8e-3, "trim step between 3 and 8 mV");
    for (code = 1; code < 8; code = code + 1)
      check(levels[code] - levels[code - 1] > 0.7 * pitch && levels[code] - levels[code - 1] < 1.3 * pitch,
            "each code one step above the last");
    trim = 3'b100;
    #100;

    // supply step within the range moves VREF by the line sensitivity and restarts nothing
    vdd = 1.7;
    #100;
    previous = vref;
    vdd = 1.9;
    #1;
    check(vref > 0.0, "no restart on a supply step");
    check((vref - previous) / 0.2 < 1e-3 && (vref - previous) / 0.2 > -1e-3, "line sensitivity under 1 mV/V");
    check(vref != previous, "supply step seen");

    // EN cold, and EN unknown
    enable = 1'b0;
    #100;
    check(vref == 0.0 && ibias == 0.0, "EN cold gives zero");
    enable = 1'bx;
    #100;
    check(unknown(vref) && unknown(ibias), "EN unknown gives an unknown output");
    enable = 1'bz;
    #100;
    check(unknown(vref) && unknown(ibias), "EN floating gives an unknown output");

    // a short drop of EN restarts the start-up
    enable = 1'b1;
    #(dut.START_US * 1000.0 + 100.0);
    check(vref > 0.485, "VREF back after EN");
    enable = 1'b0;
    #2000;
    enable = 1'b1;
    #(dut.START_US * 500.0);
    check(vref == 0.0, "start-up restarts after a 2 us drop of EN");
    #(dut.START_US * 500.0 + 100.0);
    check(vref > 0.485, "VREF back after the restart");

    // 0.9 V mode, selected while EN is low
    low_mode = vref;
    enable = 1'b0;
    #100;
    select = 1'b1;
    #100;
    enable = 1'b1;
    #(dut.START_US * 1000.0 + 100.0);
    check(vref > 0.873 && vref < 0.927, "VREF settles near 900 mV with VSEL high");
    check(vref / low_mode > 1.78 && vref / low_mode < 1.82, "the 0.9 V mode is 1.8 times the 0.5 V mode");
    check(ibias > 7.5e-6 && ibias < 12.5e-6, "IBIAS unchanged by VSEL");

    // VSEL changed while running leaves VREF unknown until EN falls
    select = 1'b0;
    #100;
    check(unknown(vref) && unknown(ibias), "VSEL changed with EN high gives an unknown output");
    select = 1'b1;
    #100;
    check(unknown(vref), "still unknown after VSEL returns, until EN falls");
    enable = 1'b0;
    #100;
    check(vref == 0.0 && ibias == 0.0, "EN cold clears the VSEL upset");
    select = 1'b0;
    #100;
    enable = 1'b1;
    #(dut.START_US * 1000.0 + 100.0);
    check(vref > 0.485 && vref < 0.515, "back in the 0.5 V mode after EN");
    select = 1'bx;
    #100;
    check(unknown(vref) && unknown(ibias), "unknown VSEL gives an unknown output");
    enable = 1'b0;
    select = 1'b0;
    #100;
    enable = 1'b1;
    #(dut.START_US * 1000.0 + 100.0);

    // unknown trim, and a supply outside the operating conditions
    trim = 3'b1x0;
    #100;
    check(unknown(vref) && unknown(ibias), "unknown trim gives an unknown output");
    trim = 3'b100;
    vdd = 1.4;
    #100;
    check(unknown(vref), "supply under 1.62 V gives an unknown output");
    vdd = 1.8;
    #100;
    check(vref == 0.0, "start-up again after the supply returns");

    // at the flattest code, temperature moves VREF by less than the drift limit; with A1's residual
    // the model's code 100 can drift more, as the chip's does at ss_cold
    #(dut.START_US * 1000.0 + 100.0);
    flattest = 1.0e9;
    for (code = 0; code < 8; code = code + 1) begin
      trim = code;
      dut.temperature = -40.0;
      #10;
      cold = vref;
      dut.temperature = 85.0;
      #10;
      hot = vref;
      if (hot - cold < flattest && cold - hot < flattest)
        flattest = (hot > cold) ? hot - cold : cold - hot;
    end
    trim = 3'b100;
    dut.temperature = 27.0;
    $display("flattest code moves VREF %.3f mV over -40 to 85 C", flattest * 1e3);
    check(flattest / 0.5 / 125.0 * 1e6 < 80.0, "VREF change over -40 to 85 C under 80 ppm/C at the flattest code");

    if (errors == 0) $display("PASS halfvolt_tb");
    else $display("FAIL halfvolt_tb: %0d checks failed", errors);
    $finish;
  end
endmodule
