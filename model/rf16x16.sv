// rf16x16 timed model

`timescale 1ns/1ps

module rf16x16 #(
  // typical corner as characterised, model/timing/ holds every corner
  parameter real T_ACCESS0      = 1.1590,
  parameter real T_ACCESS1      = 1.1633,
  parameter real T_ACCESS2      = 1.1066,
  parameter real T_PULSE        = 0.8514,
  parameter real T_CYCLE        = 1.9332,
  parameter real T_WRITE0       = 1.5758,
  parameter real T_WRITE1       = 2.2764,
  parameter real T_WPERIOD0     = 1.6555,
  parameter real T_WPERIOD1     = 2.6805,

  // interface rules
  parameter real T_SETUP        = 0.3,
  parameter real T_HOLD         = 0.3,
  parameter real T_CLK_HIGH_MIN = 0.4,
  parameter real T_CLK_HIGH_MAX = 2.5,
  parameter real T_WE_MIN       = 0.4,
  parameter real T_WE_MAX       = 3.0
) (
  input  logic        clk,
  input  logic [3:0]  ra0,
  input  logic [3:0]  ra1,
  input  logic [3:0]  ra2,
  output logic [15:0] dout0,
  output logic [15:0] dout1,
  output logic [15:0] dout2,
  input  logic        we0,
  input  logic        we1,
  input  logic [3:0]  wa0,
  input  logic [3:0]  wa1,
  input  logic [15:0] wd0,
  input  logic [15:0] wd1
);

  localparam real LONG_AGO  = -1.0e9;
  localparam real TIME_STEP = 0.001;
  localparam real SLACK     = TIME_STEP / 2;

  wire  [2:0][3:0]  ra = {ra2, ra1, ra0};
  wire  [1:0]       we = {we1, we0};
  wire  [1:0][3:0]  wa = {wa1, wa0};
  wire  [1:0][15:0] wd = {wd1, wd0};
  wire  [2:0][15:0] dout;

  logic [15:0] cells [16];
  real         write_start [2][16];
  int          warnings = 0;

  assign dout0 = dout[0];
  assign dout1 = dout[1];
  assign dout2 = dout[2];

  initial
    for (int w = 0; w < 16; w++) begin
      write_start[0][w] = LONG_AGO;
      write_start[1][w] = LONG_AGO;
    end

  // Compare spans with half a time step of slack, because real time differences carry rounding errors
  function automatic bit below(input real span, input real limit);
    return span < limit - SLACK;
  endfunction

  function automatic bit at_most(input real span, input real limit);
    return span < limit + SLACK;
  endfunction

  function automatic logic [15:0] word_mask(input logic [3:0] address);
    return $isunknown(address) ? '1 : 16'd1 << address;
  endfunction

  function automatic string word_list(input logic [15:0] words);
    string list = "";
    if (&words)
      return "every word";
    for (int w = 0; w < 16; w++)
      if (words[w] && list == "")
        list = $sformatf("%0d", w);
      else if (words[w])
        list = $sformatf("%s and %0d", list, w);
    if ($countones(words) == 1)
      return {"word ", list};
    return {"words ", list};
  endfunction

  // Read ports, all three started by every clk edge
  for (genvar p = 0; p < 3; p++) begin : read_port
    localparam real T_ACCESS = (p == 0) ? T_ACCESS0 : (p == 1) ? T_ACCESS1 : T_ACCESS2;

    logic [15:0] level = '0;
    int          reads = 0;
    int          pulses = 0;
    real         read_edge = LONG_AGO;
    logic [3:0]  read_address;
    bit          read_spoiled;
    bit          clk_high;
    real         clk_fall = LONG_AGO;
    real         address_change = LONG_AGO;

    assign dout[p] = level;

    function automatic void warn(input string rule);
      warnings++;
      $display("Warning: %0.3f ns, rf16x16 read port %0d, %s", $realtime, p, rule);
    endfunction

    // Drive a pulse, and end it only if no later pulse has started
    task automatic drive_pulse(input logic [15:0] value, input real width);
      int pulse;
      pulses++;
      pulse = pulses;
      level = value;
      #(width);
      if (pulse == pulses)
        level = '0;
    endtask

    // Give X for a read overtaken by the next edge before its pulse, as well as for a spoiled one
    function automatic logic [15:0] read_data(input int number, input real clk_edge,
                                              input logic [3:0] address);
      if (number != reads || read_spoiled)
        return 'x;
      if (at_most(clk_edge - write_start[0][address], T_WRITE0)
          || at_most(clk_edge - write_start[1][address], T_WRITE1)) begin
        warn($sformatf("word %0d written during the read, data X", address));
        return 'x;
      end
      return cells[address];
    endfunction

    task automatic read_cycle(input int number, input real clk_edge, input logic [3:0] address);
      #(T_ACCESS) drive_pulse(read_data(number, clk_edge, address), T_PULSE);
    endtask

    // Turn the latest read to X, or give a fresh X pulse once its own pulse is over
    task automatic spoil_read();
      if (below($realtime - read_edge, T_ACCESS + T_PULSE)) begin
        read_spoiled = 1;
        if (!below($realtime - read_edge, T_ACCESS))
          level = 'x;
      end else
        fork
          drive_pulse('x, T_PULSE);
        join_none
    endtask

    // Look one time step past the limit, where a fall in that same step still counts
    task automatic watch_clk_high(input int number);
      #(T_CLK_HIGH_MAX + TIME_STEP);
      if (number == reads && (clk_high || !at_most(clk_fall - read_edge, T_CLK_HIGH_MAX))) begin
        warn($sformatf("clk high past T_CLK_HIGH_MAX %0.3f ns, dout%0d X", T_CLK_HIGH_MAX, p));
        drive_pulse('x, T_PULSE);
      end
    endtask

    // Start a read
    always @(posedge clk) begin
      real period;
      period = $realtime - read_edge;
      reads++;
      read_edge = $realtime;
      read_address = ra[p];
      read_spoiled = 0;
      clk_high = 1;

      if (below(period, T_CYCLE)) begin
        warn($sformatf("clk period %0.3f ns below T_CYCLE %0.3f ns, data X", period, T_CYCLE));
        read_spoiled = 1;
      end
      if (below($realtime - address_change, T_SETUP)) begin
        warn($sformatf("ra%0d changed %0.3f ns before clk, T_SETUP %0.3f ns, data X",
                       p, $realtime - address_change, T_SETUP));
        read_spoiled = 1;
      end
      if ($isunknown(read_address)) begin
        warn($sformatf("ra%0d unknown at clk, data X", p));
        read_spoiled = 1;
      end

      fork
        read_cycle(reads, read_edge, read_address);
        watch_clk_high(reads);
      join_none
    end

    // Check the clock high time
    always @(negedge clk)
      if (clk_high) begin
        clk_high = 0;
        clk_fall = $realtime;
        if (below($realtime - read_edge, T_CLK_HIGH_MIN)) begin
          warn($sformatf("clk high %0.3f ns below T_CLK_HIGH_MIN %0.3f ns, data X",
                         $realtime - read_edge, T_CLK_HIGH_MIN));
          spoil_read();
        end
      end

    // Check the address hold
    always @(ra[p]) begin
      if (below($realtime - read_edge, T_HOLD)) begin
        warn($sformatf("ra%0d changed %0.3f ns after clk, T_HOLD %0.3f ns, data X",
                       p, $realtime - read_edge, T_HOLD));
        spoil_read();
      end
      address_change = $realtime;
    end
  end

  // Write ports
  for (genvar p = 0; p < 2; p++) begin : write_port
    localparam real T_WRITE   = (p == 0) ? T_WRITE0 : T_WRITE1;
    localparam real T_WPERIOD = (p == 0) ? T_WPERIOD0 : T_WPERIOD1;

    int          writes = 0;
    int          completed = 0;
    event        write_done;
    real         write_edge = LONG_AGO;
    logic [3:0]  write_address;
    bit          we_high;
    real         we_fall = LONG_AGO;
    real         address_change = LONG_AGO;
    real         data_change = LONG_AGO;
    logic [3:0]  previous_address;
    logic [3:0]  current_address;

    function automatic void warn(input string rule);
      warnings++;
      $display("Warning: %0.3f ns, rf16x16 write port %0d, %s", $realtime, p, rule);
    endfunction

    task automatic mark_started(input logic [15:0] words);
      for (int w = 0; w < 16; w++)
        if (words[w])
          write_start[p][w] = write_edge;
    endtask

    // Drop a port 1 write when port 0 starts on the same word while either window is open
    // Port 0 may start up to T_WRITE1 after port 1, or up to T_WRITE0 before it.
    function automatic bit overruled(input logic [3:0] address, input real we_edge);
      real gap;
      gap = write_start[0][address] - we_edge;
      return p == 1 && below(gap, T_WRITE1) && below(-gap, T_WRITE0);
    endfunction

    task automatic write_cycle(input int number, input real we_edge, input logic [3:0] address,
                               input logic [15:0] data);
      #(T_WRITE);
      if (!overruled(address, we_edge))
        cells[address] = data;
      completed = number;
      -> write_done;
    endtask

    // Turn words to X once the given write has landed, to avoid its data covering them
    task automatic spoil_write(input int number, input logic [15:0] words);
      while (completed < number)
        @(write_done);
      for (int w = 0; w < 16; w++)
        if (words[w])
          cells[w] = 'x;
    endtask

    // Look one time step past the limit, where a fall in that same step still counts
    task automatic watch_we_high(input int number);
      #(T_WE_MAX + TIME_STEP);
      if (number == writes && (we_high || !at_most(we_fall - write_edge, T_WE_MAX))) begin
        warn($sformatf("we%0d high past T_WE_MAX %0.3f ns, %s X",
                       p, T_WE_MAX, word_list(word_mask(write_address))));
        spoil_write(number, word_mask(write_address));
      end
    endtask

    // Start a write
    always @(posedge we[p]) begin
      logic [15:0] spoiled;
      logic [15:0] both;
      real period;
      period = $realtime - write_edge;
      writes++;
      write_edge = $realtime;
      write_address = wa[p];
      we_high = 1;
      mark_started(word_mask(write_address));

      spoiled = '0;
      // The macro drops an edge that arrives while the port's window is still open
      if (below(period, T_WPERIOD)) begin
        warn($sformatf("we%0d period %0.3f ns below T_WPERIOD%0d %0.3f ns, %s X",
                       p, period, p, T_WPERIOD, word_list(word_mask(write_address))));
        spoiled |= word_mask(write_address);
      end
      if ($isunknown(write_address)) begin
        warn($sformatf("wa%0d unknown at we%0d, every word X", p, p));
        spoiled = '1;
      end
      if (below($realtime - address_change, T_SETUP)) begin
        both = word_mask(previous_address) | word_mask(write_address);
        warn($sformatf("wa%0d changed %0.3f ns before we%0d, T_SETUP %0.3f ns, %s X",
                       p, $realtime - address_change, p, T_SETUP, word_list(both)));
        mark_started(both);
        spoiled |= both;
      end
      if (below($realtime - data_change, T_SETUP)) begin
        warn($sformatf("wd%0d changed %0.3f ns before we%0d, T_SETUP %0.3f ns, %s X",
                       p, $realtime - data_change, p, T_SETUP, word_list(word_mask(write_address))));
        spoiled |= word_mask(write_address);
      end

      fork
        write_cycle(writes, write_edge, write_address, wd[p]);
        watch_we_high(writes);
      join_none
      if (spoiled != '0)
        fork
          spoil_write(writes, spoiled);
        join_none
    end

    // Check the enable high time
    always @(negedge we[p])
      if (we_high) begin
        we_high = 0;
        we_fall = $realtime;
        if (below($realtime - write_edge, T_WE_MIN)) begin
          warn($sformatf("we%0d high %0.3f ns below T_WE_MIN %0.3f ns, %s X",
                         p, $realtime - write_edge, T_WE_MIN, word_list(word_mask(write_address))));
          fork
            spoil_write(writes, word_mask(write_address));
          join_none
        end
      end

    // Check the address hold
    always @(wa[p]) begin
      if (below($realtime - write_edge, T_HOLD)) begin
        logic [15:0] spoiled;
        // Include the value held before this change, which covers a change in the same step as the edge
        spoiled = word_mask(write_address) | word_mask(current_address) | word_mask(wa[p]);
        warn($sformatf("wa%0d changed %0.3f ns after we%0d, T_HOLD %0.3f ns, %s X",
                       p, $realtime - write_edge, p, T_HOLD, word_list(spoiled)));
        mark_started(spoiled);
        fork
          spoil_write(writes, spoiled);
        join_none
      end
      previous_address = current_address;
      current_address = wa[p];
      address_change = $realtime;
    end

    // Check the data hold
    always @(wd[p]) begin
      if (below($realtime - write_edge, T_HOLD)) begin
        warn($sformatf("wd%0d changed %0.3f ns after we%0d, T_HOLD %0.3f ns, %s X",
                       p, $realtime - write_edge, p, T_HOLD, word_list(word_mask(write_address))));
        fork
          spoil_write(writes, word_mask(write_address));
        join_none
      end
      data_change = $realtime;
    end
  end

endmodule
