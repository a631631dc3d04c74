// Reset test of tekmel_ctrl

`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF_PERIOD = 8.0;
  localparam int  OUTPUT_BITS = 22;
  localparam int  QUIET_CYCLES = 44;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fmon;
  logic       vc_high;
  logic       vc_low;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_wr;
  logic [7:0] reg_rdata;
  logic       bias_en, pre, run, track, fclk_en, gcal, lock, cal_fail;
  logic [1:0] trim;
  logic [3:0] gain;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int checks = 0;

  tekmel_ctrl dut (.*);

  assign outputs = {reg_rdata, bias_en, pre, run, track, fclk_en, trim, gcal, gain, lock, cal_fail};

  always #(HALF_PERIOD) ref_clk = !ref_clk;

  task automatic check(input string when);
    logic [OUTPUT_BITS-1:0] unknown;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown[i] = $isunknown(outputs[i]);
    if (unknown != '0)
      $display("unknown outputs %b %s at %0t ns", unknown, when, $time);
    unknown_seen |= unknown;
    checks++;
  endtask

  task automatic quiet_run(input string when);
    for (int n = 0; n < QUIET_CYCLES; n++) begin
      @(negedge ref_clk);
      reg_addr = n[2:0];
      @(posedge ref_clk);
      #1 check(when);
    end
  endtask

  initial begin
    // Hold every input that the reset must cover unknown
    rst_n     = 1'bx;
    fmon      = 1'bx;
    vc_high   = 1'bx;
    vc_low    = 1'bx;
    reg_addr  = 3'bxxx;
    reg_wdata = 8'hxx;
    reg_wr    = 1'b0;

    // Assert reset between clock edges
    #3 rst_n = 1'b0;
    #1 check("with reset asserted, before any clock edge");
    $display("reset asserted");

    // Run the clock under reset
    repeat (8) begin
      @(posedge ref_clk);
      #1 check("under reset");
    end

    // Release between edges and read every register during the bias wait
    @(negedge ref_clk);
    #2 rst_n = 1'b1;
    $display("reset released");
    quiet_run("after release");

    // Let unknown comparator outputs reach the sequencer, then reset again
    repeat (20) @(posedge ref_clk);
    #5 rst_n = 1'b0;
    #1 check("after a second reset, before any clock edge");
    $display("reset asserted again");
    repeat (4) begin
      @(posedge ref_clk);
      #1 check("under the second reset");
    end
    @(negedge ref_clk);
    #3 rst_n = 1'b1;
    $display("reset released again");
    quiet_run("after the second release");

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
