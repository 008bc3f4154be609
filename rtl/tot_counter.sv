`timescale 1ns / 1ps

// Time-over-threshold counter of the controlled fast reset
//
// count is the number of rising edges of clk at which the synchroniser's first flop found trigger_n
// low in one time over threshold, so a pulse that spans N rising edges reads N (at 50 MHz, its
// width over 20 ns rounded down or up), and it stops at 16'hFFFF, where overflow marks a pulse of
// more than 65535 edges. When the synchronised trigger clears, count and overflow are latched and
// valid is high for one clock; busy is high from the first counted edge until then. The counter
// arms only once the synchronised trigger has read idle after reset, and it discards a time over
// threshold that began before.
module tot_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trigger_n,
    output logic [15:0] count,
    output logic        valid,
    output logic        busy,
    output logic        overflow
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // trigger synchroniser
  // Both flops leave reset reading the trigger set, so that the counter arms only on a sample
  // taken after reset.
  logic trigger_meta;
  logic trigger_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trigger_meta <= 1'b1;
      trigger_sync <= 1'b1;
    end else begin
      trigger_meta <= ~trigger_n;
      trigger_sync <= trigger_meta;
    end
  end

  // arming, counting and latching
  logic        armed;
  logic [15:0] running;
  logic        saturated;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      armed     <= 1'b0;
      busy      <= 1'b0;
      running   <= 16'd0;
      saturated <= 1'b0;
      valid     <= 1'b0;
      count     <= 16'd0;
      overflow  <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (!armed) begin
        armed <= ~trigger_sync;
      end else if (trigger_sync) begin
        busy <= 1'b1;
        if (!busy) begin
          running   <= 16'd1;
          saturated <= 1'b0;
        end else if (running == 16'hFFFF) begin
          saturated <= 1'b1;
        end else begin
          running <= running + 16'd1;
        end
      end else if (busy) begin
        busy     <= 1'b0;
        valid    <= 1'b1;
        count    <= running;
        overflow <= saturated;
      end
    end
  end

endmodule
