// Wake-up bench wrapper
`timescale 1ps/1ps

// Fix the register port and split the buses, so that every bridge bit is a named scalar.
// fmon stays low because the run ends before the first trial, and reg_addr holds the
// Count register's address.
module cal_wake_ctrl (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic vc_high,
  input  logic vc_low,
  output logic bias_en,
  output logic pre,
  output logic run,
  output logic track,
  output logic fclk_en,
  output logic trim1,
  output logic trim0,
  output logic gcal,
  output logic gain3,
  output logic gain2,
  output logic gain1,
  output logic gain0,
  output logic lock,
  output logic cal_fail,
  output logic count7,
  output logic count6,
  output logic count5,
  output logic count4,
  output logic count3,
  output logic count2,
  output logic count1,
  output logic count0
);

  logic [1:0] trim;
  logic [3:0] gain;
  logic [7:0] count;

  tekmel_ctrl ctrl (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .fmon      (1'b0),
    .vc_high   (vc_high),
    .vc_low    (vc_low),
    .reg_addr  (3'd7),
    .reg_wdata (8'd0),
    .reg_wr    (1'b0),
    .reg_rdata (count),
    .bias_en   (bias_en),
    .pre       (pre),
    .run       (run),
    .track     (track),
    .fclk_en   (fclk_en),
    .trim      (trim),
    .gcal      (gcal),
    .gain      (gain),
    .lock      (lock),
    .cal_fail  (cal_fail)
  );

  assign {trim1, trim0} = trim;
  assign {gain3, gain2, gain1, gain0} = gain;
  assign {count7, count6, count5, count4, count3, count2, count1, count0} = count;

endmodule
