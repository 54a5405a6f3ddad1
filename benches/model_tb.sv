// Ring frequencies of the real-number model at the model bench's sensors and trim code.
`timescale 1ns / 1ps

module model_tb;

  `include "model_params.svh"

  localparam int  CODE     = 16;
  localparam int  SETTLE   = 2;   // rising edges skipped after en rises
  localparam int  MEASURED = 8;   // periods of each ring
  localparam real OFF_TIME = 1000.0;

  logic       en = 1'b0;
  logic [4:0] trim = 5'(CODE);
  real        csens = 1.0e-12;
  logic       clk_sns;
  logic       clk_ref;

  cdc_core_model #(
      .R_EFF         (R_EFF),
      .C_OFFSET_SNS  (C_OFFSET_SNS),
      .C_OFFSET_REF  (C_OFFSET_REF),
      .C_CELL        (C_CELL),
      .C_DX_WIRING   (C_DX_WIRING),
      .C_XG_WIRING   (C_XG_WIRING),
      .C_PLATE_X     (C_PLATE_X),
      .C_PLATE_DRV   (C_PLATE_DRV),
      .C_PLATE_GROUND(C_PLATE_GROUND)
  ) core (
      .en     (en),
      .trim   (trim),
      .csens  (csens),
      .clk_sns(clk_sns),
      .clk_ref(clk_ref)
  );

  // PERIOD OF ONE CLOCK
  task automatic sensor_period(output real period);
    real first;
    repeat (SETTLE) @(posedge clk_sns);
    first = $realtime;
    repeat (MEASURED) @(posedge clk_sns);
    period = ($realtime - first) / MEASURED;
  endtask

  task automatic reference_period(output real period);
    real first;
    repeat (SETTLE) @(posedge clk_ref);
    first = $realtime;
    repeat (MEASURED) @(posedge clk_ref);
    period = ($realtime - first) / MEASURED;
  endtask

  real sensors[3] = '{1.0e-12, 4.0e-12, 10.0e-12};

  initial begin
    real sensor;
    real reference;
    $display("model_c_ref_pf = %.6f", core.reference_capacitance(5'(CODE)) * 1e12);
    foreach (sensors[i]) begin
      csens = sensors[i];
      en = 1'b1;
      fork
        sensor_period(sensor);
        reference_period(reference);
      join
      $display("model_ratio_%0dpf = %.6f", $rtoi(sensors[i] * 1e12 + 0.5), sensor / reference);
      en = 1'b0;
      #(OFF_TIME);
    end
    $finish;
  end

endmodule
