// Counts reference-ring edges during 128 sensor-ring cycles.
module cdc_counter (
    input  logic        clk_ref,
    input  logic        clk_sns,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    output logic [10:0] code,
    output logic        done,
    output logic        overflow
);

  localparam int          WARMUP_CYCLES = 20;
  localparam int          SKIP_CYCLES   = 4;
  localparam int          GATE_CYCLES   = 128;
  localparam logic [10:0] CODE_MAX      = 11'd2047;

  // Both ring clocks stop while en is low, so the sequence is cleared
  // asynchronously and each domain releases its own clear.
  logic clear_n;
  assign clear_n = rst_n & en;

  // REFERENCE DOMAIN CLEAR RELEASE
  logic [1:0] ref_release;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge clear_n)
    if (!clear_n) ref_release <= '0;
    else          ref_release <= {ref_release[0], 1'b1};

  assign ref_rst_n = ref_release[1];

  // SENSOR DOMAIN CLEAR RELEASE
  logic [1:0] sns_release;
  logic       sns_rst_n;

  always_ff @(posedge clk_sns or negedge clear_n)
    if (!clear_n) sns_release <= '0;
    else          sns_release <= {sns_release[0], 1'b1};

  assign sns_rst_n = sns_release[1];

  // REFERENCE RING WARM-UP
  logic [4:0] ref_warmup;
  logic       ref_ready;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_warmup <= '0;
      ref_ready  <= 1'b0;
    end else if (!ref_ready) begin
      ref_warmup <= ref_warmup + 5'd1;
      if (ref_warmup == 5'(WARMUP_CYCLES - 1)) ref_ready <= 1'b1;
    end

  // SENSOR RING WARM-UP
  logic [4:0] sns_warmup;
  logic       sns_ready;

  always_ff @(posedge clk_sns or negedge sns_rst_n)
    if (!sns_rst_n) begin
      sns_warmup <= '0;
      sns_ready  <= 1'b0;
    end else if (!sns_ready) begin
      sns_warmup <= sns_warmup + 5'd1;
      if (sns_warmup == 5'(WARMUP_CYCLES - 1)) sns_ready <= 1'b1;
    end

  // SENSOR DOMAIN SYNCHRONISERS
  logic [1:0] sns_start_sync;
  logic [1:0] sns_ref_ready_sync;

  always_ff @(posedge clk_sns or negedge sns_rst_n)
    if (!sns_rst_n) begin
      sns_start_sync     <= '0;
      sns_ref_ready_sync <= '0;
    end else begin
      sns_start_sync     <= {sns_start_sync[0], start};
      sns_ref_ready_sync <= {sns_ref_ready_sync[0], ref_ready};
    end

  // GATE SEQUENCE
  // The first gate opens SKIP_CYCLES after a request. Where start is still high
  // at a gate's last edge, the next gate opens on that same edge and the boundary
  // toggles, so the counts of back-to-back conversions add up to one long count
  // and their mean converges whatever the ring ratio. A request that finds the
  // gates running takes the gate in progress, which may have opened before it.
  logic       sns_busy;
  logic       gate;          // high while gates run
  logic       boundary;      // toggles where one gate closes and the next opens
  logic [6:0] sns_count;

  always_ff @(posedge clk_sns or negedge sns_rst_n)
    if (!sns_rst_n) begin
      sns_busy  <= 1'b0;
      gate      <= 1'b0;
      boundary  <= 1'b0;
      sns_count <= '0;
    end else if (!sns_busy) begin
      if (sns_ready && sns_ref_ready_sync[1] && sns_start_sync[1]) begin
        sns_busy  <= 1'b1;
        sns_count <= '0;
      end
    end else if (!gate) begin
      sns_count <= sns_count + 7'd1;
      if (sns_count == 7'(SKIP_CYCLES - 1)) begin
        gate      <= 1'b1;
        sns_count <= '0;
      end
    end else begin
      sns_count <= sns_count + 7'd1;
      if (sns_count == 7'(GATE_CYCLES - 1)) begin
        sns_count <= '0;
        if (sns_start_sync[1]) begin
          boundary <= ~boundary;
        end else begin
          gate     <= 1'b0;
          sns_busy <= 1'b0;
        end
      end
    end

  // REFERENCE DOMAIN SYNCHRONISERS
  logic [1:0] ref_start_sync;
  logic [1:0] ref_gate_sync;
  logic [1:0] ref_boundary_sync;
  logic       ref_boundary_seen;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_start_sync    <= '0;
      ref_gate_sync     <= '0;
      ref_boundary_sync <= '0;
      ref_boundary_seen <= 1'b0;
    end else begin
      ref_start_sync    <= {ref_start_sync[0], start};
      ref_gate_sync     <= {ref_gate_sync[0], gate};
      ref_boundary_sync <= {ref_boundary_sync[0], boundary};
      ref_boundary_seen <= ref_boundary_sync[1];
    end

  // EDGE COUNT AND HANDSHAKE
  // count holds the reference edges of the gate in progress, each edge in exactly
  // one gate. A gate's count goes to the request that is pending when the gate
  // closes, unless an overflow already answered from that gate (spent).
  logic        gate_opens;
  logic        gate_ends;
  logic        counting;
  logic        armed;
  logic        spent;
  logic [10:0] count;
  logic [10:0] waiting;     // edges since arming or the last gate edge

  assign gate_opens = ref_gate_sync[1] && !counting;
  assign gate_ends  = counting && (!ref_gate_sync[1] || ref_boundary_sync[1] != ref_boundary_seen);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      counting <= 1'b0;
      armed    <= 1'b0;
      spent    <= 1'b0;
      count    <= '0;
      waiting  <= '0;
      code     <= '0;
      done     <= 1'b0;
      overflow <= 1'b0;
    end else begin
      // GATE COUNT
      counting <= ref_gate_sync[1];
      if (gate_opens || (gate_ends && ref_gate_sync[1])) count <= 11'd1;
      else if (counting && count != CODE_MAX) count <= count + 11'd1;

      // REQUEST
      if (done) begin
        if (!ref_start_sync[1]) done <= 1'b0;
      end else if (!armed) begin
        if (ref_ready && ref_start_sync[1]) begin
          armed   <= 1'b1;
          waiting <= '0;
        end
      end else if (gate_ends && !spent) begin
        armed    <= 1'b0;
        code     <= count;
        overflow <= count == CODE_MAX;
        done     <= 1'b1;
      end else if ((counting && !spent && count >= CODE_MAX - 11'd1) || waiting == CODE_MAX - 11'd1) begin
        armed    <= 1'b0;
        code     <= CODE_MAX;
        overflow <= 1'b1;
        done     <= 1'b1;
      end else begin
        waiting <= (gate_opens || gate_ends) ? '0 : waiting + 11'd1;
      end

      // A gate that answered with an overflow gives no count when it closes.
      if (gate_opens || gate_ends) spent <= 1'b0;
      else if (armed && !done && counting && !spent && count >= CODE_MAX - 11'd1) spent <= 1'b1;
    end

endmodule
