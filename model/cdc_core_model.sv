// Real-number model of the sensor and reference rings of cdc_core.
`timescale 1ns / 1fs

module cdc_core_model #(
    parameter real R_EFF,         // Ohm, fitted slope of the sensor ring over ln 3
    parameter real C_OFFSET_SNS,  // F, sensor ring offset, lead included
    parameter real C_OFFSET_REF,  // F, reference ring offset
    parameter real C_CELL,        // F, one cap_cmim cell by charge
    parameter real C_DX_WIRING    = 0.0,  // F, reference x to its driven plate
    parameter real C_XG_WIRING    = 0.0,  // F, reference x to the rails and static nets
    parameter real C_PLATE_X      = 0.0,  // F, one unit plate to x
    parameter real C_PLATE_DRV    = 0.0,  // F, one unit plate to the driven plate
    parameter real C_PLATE_GROUND = 0.0   // F, one unit plate to the rest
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
  // A set unit adds its cells and its plate's wiring across the ring's capacitor. A
  // clear unit floats, so its plate divides between x, the driven plate and ground.
  function automatic real reference_capacitance(input logic [4:0] code);
    real unit;
    real shunt;
    real floating;
    real across;
    real to_ground;
    real total;
    unit      = UNIT_CELLS * C_CELL + C_PLATE_X;
    shunt     = SHUNT_CELLS * C_CELL + C_PLATE_GROUND;
    floating  = unit + C_PLATE_DRV + shunt;
    across    = FIXED_CELLS * C_CELL + C_DX_WIRING + code * unit
                + (MAX_CODE - code) * unit * C_PLATE_DRV / floating;
    to_ground = C_XG_WIRING + (MAX_CODE - code) * unit * shunt / floating;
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
    return half_period_ns(reference_capacitance(trim) + C_OFFSET_REF);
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
