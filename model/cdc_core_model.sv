// Real-number model of the sensor and reference rings of cdc_core.
`timescale 1ns / 1fs

module cdc_core_model #(
    parameter real R_EFF,         // Ohm, fitted slope of the sensor ring over ln 3
    parameter real C_OFFSET_SNS,  // F, sensor ring offset, lead included
    parameter real C_OFFSET_REF,  // F, reference ring offset
    parameter real C_CELL         // F, one cap_cmim cell as the reference ring sees it
) (
    input  logic       en,
    input  logic [4:0] trim,
    input  real        csens,     // F, sensor between its two leads
    output logic       clk_sns,
    output logic       clk_ref
);

  localparam real LN3         = 1.0986122886681098;
  localparam int  MAX_CODE    = 31;
  localparam real FIXED_CELLS = 143.0;
  localparam real UNIT_CELLS  = 2.0;
  localparam real SHUNT_CELLS = 1.0;

  initial
    if (!(R_EFF > 0.0) || !(C_CELL > 0.0))
      $fatal(1, "cdc_core_model: R_EFF %g and C_CELL %g must be positive", R_EFF, C_CELL);

  // DRAWN UNIT LAW
  // A set unit adds its cells across the ring's capacitor. A clear unit floats
  // behind its shunt and loads x to ground with its cells and the shunt in series.
  function automatic real ring_cells(input logic [4:0] code);
    real across;
    real to_ground;
    real total;
    across    = FIXED_CELLS + UNIT_CELLS * code;
    to_ground = (MAX_CODE - code) * UNIT_CELLS * SHUNT_CELLS / (UNIT_CELLS + SHUNT_CELLS);
    total     = across + to_ground;
    return total * $ln(1.0 + 2.0 * across / total) / LN3;
  endfunction

  // HALF PERIODS
  function automatic real half_period_ns(input real c_ring);
    return R_EFF * c_ring * LN3 * 1.0e9;
  endfunction

  function automatic real sensor_half_ns();
    return half_period_ns(csens + C_OFFSET_SNS);
  endfunction

  function automatic real reference_half_ns();
    return half_period_ns(C_CELL * ring_cells(trim) + C_OFFSET_REF);
  endfunction

  // SENSOR RING
  // Each half period takes csens as it is at its start. A ring with an unknown
  // enable, or without a usable capacitance, drives x.
  always begin : sensor_ring
    if (en !== 1'b1) begin
      clk_sns = en === 1'b0 ? 1'b0 : 1'bx;
      @(en);
    end else begin
      fork
        forever begin
          if (sensor_half_ns() > 0.0) begin
            #(sensor_half_ns());
            clk_sns = ~clk_sns;
          end else begin
            clk_sns = 1'bx;
            @(csens);
            clk_sns = 1'b0;
          end
        end
        @(en);
      join_any
      disable fork;
    end
  end

  // REFERENCE RING
  always begin : reference_ring
    if (en !== 1'b1) begin
      clk_ref = en === 1'b0 ? 1'b0 : 1'bx;
      @(en);
    end else begin
      fork
        forever begin
          if (!$isunknown(trim) && reference_half_ns() > 0.0) begin
            #(reference_half_ns());
            clk_ref = ~clk_ref;
          end else begin
            clk_ref = 1'bx;
            @(trim);
            clk_ref = 1'b0;
          end
        end
        @(en);
      join_any
      disable fork;
    end
  end

endmodule
