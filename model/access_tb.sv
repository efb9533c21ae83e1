// rf16x16 model access bench

`timescale 1ns/1ps

`include "timing.svh"

module access_tb;

  localparam real PERIOD   = 5.0;
  localparam real SETTLE   = 2.5;
  localparam real CLK_HIGH = 1.0;
  localparam int  READS    = 3;
  localparam int  PORTS    = 3;

  logic        clk = 0;
  logic [3:0]  ra0 = 0;
  logic [3:0]  ra1 = 0;
  logic [3:0]  ra2 = 0;
  logic        we0 = 0;
  logic        we1 = 0;
  logic [3:0]  wa0 = 0;
  logic [3:0]  wa1 = 0;
  logic [15:0] wd0 = 0;
  logic [15:0] wd1 = 0;
  wire  [15:0] dout0;
  wire  [15:0] dout1;
  wire  [15:0] dout2;
  logic        sca = 0;
  logic        scb = 0;
  logic        si = 0;
  wire         so;

  // The reads are 5 ns apart and long after the writes, so the period and write rules keep
  // the model's defaults.
  rf16x16 #(
    .T_ACCESS0(`RF_T_ACCESS0),
    .T_ACCESS1(`RF_T_ACCESS1),
    .T_ACCESS2(`RF_T_ACCESS2),
    .T_PULSE  (`RF_T_PULSE)
  ) dut (.*);

  logic [3:0] word [READS] = '{4'd0, 4'd15, 4'd15};
  real        clk_edge [READS];
  real        rose [PORTS][READS];
  real        fell [PORTS][READS];
  int         read = -1;

  initial
    for (int c = 0; c < READS; c++)
      for (int p = 0; p < PORTS; p++) begin
        rose[p][c] = -1.0;
        fell[p][c] = -1.0;
      end

  // Record the edges of dout[15] in the current read cycle
  always @(dout0[15])
    if (read >= 0)
      if (dout0[15] === 1'b1)
        rose[0][read] = $realtime;
      else if (dout0[15] === 1'b0)
        fell[0][read] = $realtime;

  always @(dout1[15])
    if (read >= 0)
      if (dout1[15] === 1'b1)
        rose[1][read] = $realtime;
      else if (dout1[15] === 1'b0)
        fell[1][read] = $realtime;

  always @(dout2[15])
    if (read >= 0)
      if (dout2[15] === 1'b1)
        rose[2][read] = $realtime;
      else if (dout2[15] === 1'b0)
        fell[2][read] = $realtime;

  // Stop on any high or unknown bit while word 0 is read
  always @(dout0 or dout1 or dout2)
    if (read >= 0 && word[read] == 0 && (dout0 !== '0 || dout1 !== '0 || dout2 !== '0))
      $fatal(1, "read %0d of word 0: dout0 %h, dout1 %h, dout2 %h, not all 0",
             read, dout0, dout1, dout2);

  task automatic cycle(input bit write0, input bit write1);
    #(SETTLE);
    clk = 1;
    we0 = write0;
    we1 = write1;
    #(CLK_HIGH);
    clk = 0;
    we0 = 0;
    we1 = 0;
    #(PERIOD - SETTLE - CLK_HIGH);
  endtask

  // Stop unless every bit of word 15 is high at the middle of its pulse
  task automatic check_ones(input int p, input real access);
    logic [15:0] value;
    #(access + `RF_T_PULSE / 2);
    value = p == 0 ? dout0 : p == 1 ? dout1 : dout2;
    if (value !== '1)
      $fatal(1, "read %0d of word 15: dout%0d %h, not all 1", read, p, value);
  endtask

  initial begin
    $display("writing ones to word 15 and zeros to word 0");
    wa0 = 15;
    wd0 = '1;
    ra0 = 1;
    ra1 = 1;
    ra2 = 1;
    cycle(1, 0);
    wa1 = 0;
    wd1 = '0;
    cycle(0, 1);

    $display("reading words 0, 15 and 15 on every port");
    for (int c = 0; c < READS; c++) begin
      ra0 = word[c];
      ra1 = word[c];
      ra2 = word[c];
      #(SETTLE);
      read = c;
      clk_edge[c] = $realtime;
      clk = 1;
      if (word[c] == 15)
        fork
          check_ones(0, `RF_T_ACCESS0);
          check_ones(1, `RF_T_ACCESS1);
          check_ones(2, `RF_T_ACCESS2);
        join_none
      #(CLK_HIGH);
      clk = 0;
      #(PERIOD - SETTLE - CLK_HIGH);
    end
    #(PERIOD);

    // Report the reads of word 15
    for (int c = 0; c < READS; c++)
      if (word[c] == 15)
        for (int p = 0; p < PORTS; p++) begin
          if (rose[p][c] < clk_edge[c] || fell[p][c] < rose[p][c])
            $fatal(1, "read %0d of word 15: no pulse measured on dout%0d[15]", c, p);
          $display("model_access_ns port=%0d cycle=%0d value=%.4f", p, c, rose[p][c] - clk_edge[c]);
          $display("model_pw_ns port=%0d cycle=%0d value=%.4f", p, c, fell[p][c] - rose[p][c]);
        end
    $finish(0);
  end

endmodule
