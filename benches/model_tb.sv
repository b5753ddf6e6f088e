`timescale 1ns / 1ps

module model_tb;
  real vdd, vss, vref, ibias;
  logic enable, select;
  logic [2:0] trim;
  integer out, temperature;
  string path, room;

  halfvolt dut (
    .VDD(vdd), .VSS(vss), .EN(enable), .VSEL(select), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]),
    .VREF(vref), .IBIAS(ibias)
  );

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("out=%s", path)
        || !$value$plusargs("room=%s", room) || !$value$plusargs("vsel=%d", select)) begin
      $fatal(1, "model_tb needs +vdd=, +out=, +room= and +vsel=");
    end
    vss = 0.0;
    trim = 3'b100;
    enable = 1'b1;
    out = $fopen(path, "w");
    $fdisplay(out, "temperature vref ibias");
    #(dut.START_US * 1000.0 + 1000.0);
    for (temperature = -40; temperature <= 85; temperature = temperature + 5) begin
      dut.temperature = temperature;
      #10;
      $fdisplay(out, "%0d %.9e %.9e", temperature, vref, ibias);
    end
    $fclose(out);

    dut.temperature = 27.0;
    #10;
    out = $fopen(room, "w");
    $fdisplay(out, "temperature vref ibias");
    $fdisplay(out, "27 %.9e %.9e", vref, ibias);
    $fclose(out);
    $finish;
  end
endmodule
