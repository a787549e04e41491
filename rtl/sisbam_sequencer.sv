// Sisbam wake-up sequencer

module sisbam_sequencer (
    input  logic clk,
    input  logic pd,
    output logic clkn,
    output logic run,
    output logic rst,
    output logic ready
);

  // Count 9 cycles in reset after run, then 16 more to ready
  localparam logic [3:0] ReleaseCount = 4'd8;
  localparam logic [3:0] ReadyCount = 4'd9;

  logic       armed;
  logic       running;
  logic [3:0] count;
  logic       released;
  logic       done;

  // Gate the clock pin
  sisbam_pin_gate pin_gate (
      .clk (clk),
      .pd  (pd),
      .clkn(clkn)
  );

  // Synchronise the power-down release
  always_ff @(negedge clkn or posedge pd) begin
    if (pd) begin
      armed   <= 1'b0;
      running <= 1'b0;
    end else begin
      armed   <= 1'b1;
      running <= armed;
    end
  end

  assign run = running;

  // Step the wake-up count
  // The count wraps once, so ReleaseCount comes up twice. The second time,
  // with released set, ready rises 16 cycles after the reset release and
  // 25 cycles after run. Any state outside this path restarts the wake-up.
  always_ff @(negedge clkn or posedge pd) begin
    if (pd) begin
      count    <= 4'd0;
      released <= 1'b0;
      done     <= 1'b0;
    end else if (!running) begin
      count    <= 4'd0;
      released <= 1'b0;
      done     <= 1'b0;
    end else if (done) begin
      if (!released || count != ReadyCount) begin
        count    <= 4'd0;
        released <= 1'b0;
        done     <= 1'b0;
      end
    end else if (!released) begin
      if (count > ReleaseCount) begin
        count <= 4'd0;
      end else begin
        count    <= count + 4'd1;
        released <= (count == ReleaseCount);
      end
    end else begin
      count <= count + 4'd1;
      done  <= (count == ReleaseCount);
    end
  end

  // Drive the outputs from flip-flops
  assign rst   = ~released;
  assign ready = done;

endmodule

// Kept as its own module so that synthesis leaves exactly one NOR gate
(* keep_hierarchy *)
module sisbam_pin_gate (
    input  logic clk,
    input  logic pd,
    output logic clkn
);

  assign clkn = ~(clk | pd);

endmodule
