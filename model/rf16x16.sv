// rf16x16 timed model

`timescale 1ns/1ps

module rf16x16 #(
  // typical corner as characterised, model/timing/ holds every corner
  parameter real T_ACCESS0      = 1.2320,
  parameter real T_ACCESS1      = 1.2384,
  parameter real T_ACCESS2      = 1.1807,
  parameter real T_PULSE        = 0.8497,
  parameter real T_CYCLE        = 2.0057,
  parameter real T_WRITE0       = 1.5756,
  parameter real T_WRITE1       = 2.2761,
  parameter real T_WPERIOD0     = 1.6552,
  parameter real T_WPERIOD1     = 2.6802,

  // interface rules
  parameter real T_SETUP        = 0.3,
  parameter real T_HOLD         = 0.3,
  parameter real T_CLK_HIGH_MIN = 0.4,
  parameter real T_CLK_HIGH_MAX = 2.5,
  parameter real T_WE_MIN       = 0.4,
  parameter real T_WE_MAX       = 3.0,

  // scan rules, T_SCAN_OUT from the scan word block at tt
  parameter real T_SCAN_OUT      = 0.567,
  parameter real T_SCAN_HIGH_MIN = 1.0,
  parameter real T_SCAN_GAP_MIN  = 0.5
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
  input  logic [15:0] wd1,
  input  logic        sca,
  input  logic        scb,
  input  logic        si,
  output logic        so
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

  // L1 is the stored word in cells, and each cell's L2 stands beside it
  logic [15:0] l2 [16];
  bit          sca_high;
  bit          scb_high;
  bit          sca_spoiled;
  bit          scb_spoiled;
  logic [15:0] scb_spoiled_words;
  real         sca_rise;
  real         sca_fall;
  real         scb_rise;
  real         scb_fall;
  real         si_change;

  assign dout0 = dout[0];
  assign dout1 = dout[1];
  assign dout2 = dout[2];

  initial begin
    for (int w = 0; w < 16; w++) begin
      write_start[0][w] = LONG_AGO;
      write_start[1][w] = LONG_AGO;
    end
    sca_rise = LONG_AGO;
    sca_fall = LONG_AGO;
    scb_rise = LONG_AGO;
    scb_fall = LONG_AGO;
    si_change = LONG_AGO;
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

  // Tell whether a scan clock was high at the given time or since
  function automatic bit sca_since(input real start);
    return sca_high || !below(sca_fall, start);
  endfunction

  function automatic bit scb_since(input real start);
    return scb_high || !below(scb_fall, start);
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
      // A scan pulse anywhere from the edge to the data spoils the read
      if (sca_since(clk_edge) || scb_since(clk_edge)) begin
        warn("sca or scb high between clk and the data, data X");
        return 'x;
      end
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
        cells[address] = sca_since(we_edge) || scb_since(we_edge) ? 'x : data;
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
      scan_collision(word_mask(write_address));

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

  // Scan chain
  // Stage 16 * word + bit. Each latch is transparent while its clock is high, so the model copies
  // at the rise and again at the fall, and a spoiled pulse leaves X at its fall. A scan clock
  // counts as high whenever it is not 0, so an unknown clock is taken as a pulse.
  function automatic void scan_warn(input string rule);
    warnings++;
    $display("Warning: %0.3f ns, rf16x16 scan, %s", $realtime, rule);
  endfunction

  // Load every L1 from the L2 before it, the first from si
  function automatic void load_l1(input logic data);
    for (int w = 0; w < 16; w++)
      cells[w] = {l2[w][14:0], w == 0 ? data : l2[w - 1][15]};
  endfunction

  function automatic void capture_l2();
    for (int w = 0; w < 16; w++)
      l2[w] = scb_spoiled_words[w] ? 'x : cells[w];
  endfunction

  function automatic void spoil_l1();
    for (int w = 0; w < 16; w++)
      cells[w] = 'x;
  endfunction

  function automatic void spoil_l2();
    for (int w = 0; w < 16; w++)
      l2[w] = 'x;
  endfunction

  // Race the whole chain when both clocks are high or too close
  function automatic void race(input string rule);
    scan_warn({rule, ", every L1 and L2 X"});
    sca_spoiled = 1;
    scb_spoiled = 1;
    spoil_l1();
    spoil_l2();
  endfunction

  // Words whose write window is open now
  function automatic logic [15:0] open_writes();
    logic [15:0] words;
    for (int w = 0; w < 16; w++)
      words[w] = at_most($realtime - write_start[0][w], T_WRITE0)
                 || at_most($realtime - write_start[1][w], T_WRITE1);
    return words;
  endfunction

  // Spoil the latches that a write window and a scan pulse both reach
  // A write under sca fights the load of every L1, so every L1 goes X. Under scb the written
  // word's L1 and L2 go X. The write itself lands X in write_cycle, whichever started first.
  function automatic void scan_collision(input logic [15:0] words);
    if (words == '0)
      return;
    if (sca_since($realtime)) begin
      scan_warn($sformatf("write of %s with sca high, every L1 X", word_list(words)));
      sca_spoiled = 1;
      spoil_l1();
    end
    if (scb_since($realtime)) begin
      scan_warn($sformatf("write of %s with scb high, its L1 and L2 X", word_list(words)));
      scb_spoiled_words |= words;
      for (int w = 0; w < 16; w++)
        if (words[w]) begin
          cells[w] = 'x;
          l2[w] = 'x;
        end
    end
  endfunction

  // Start a load
  always @(sca)
    if (sca !== 1'b0 && !sca_high) begin
      sca_high = 1;
      sca_rise = $realtime;
      sca_spoiled = 0;
      if (scb_high)
        race("sca rose with scb high");
      else if (below($realtime - scb_fall, T_SCAN_GAP_MIN))
        race($sformatf("sca rose %0.3f ns after scb fell, T_SCAN_GAP_MIN %0.3f ns",
                       $realtime - scb_fall, T_SCAN_GAP_MIN));
      if (!sca_spoiled)
        load_l1(si);
      scan_collision(open_writes());
    end

  // End a load
  // si must hold from the rise of sca to its fall, because no setup to the fall is characterised.
  always @(sca)
    if (sca === 1'b0 && sca_high) begin
      logic data;
      sca_high = 0;
      sca_fall = $realtime;
      data = si;
      if (below($realtime - sca_rise, T_SCAN_HIGH_MIN)) begin
        scan_warn($sformatf("sca high %0.3f ns below T_SCAN_HIGH_MIN %0.3f ns, every L1 X",
                            $realtime - sca_rise, T_SCAN_HIGH_MIN));
        sca_spoiled = 1;
      end
      if (!below(si_change, sca_rise)) begin
        scan_warn("si changed with sca high, L1 of stage 0 X");
        data = 'x;
      end
      if (sca_spoiled)
        spoil_l1();
      else
        load_l1(data);
    end

  // Check si against the fall of sca in the same time step
  always @(si) begin
    si_change = $realtime;
    if (!sca_high && at_most($realtime - sca_fall, 0.0)) begin
      scan_warn("si changed as sca fell, L1 of stage 0 X");
      cells[0][0] = 'x;
    end
  end

  // Start a capture
  always @(scb)
    if (scb !== 1'b0 && !scb_high) begin
      scb_high = 1;
      scb_rise = $realtime;
      scb_spoiled = 0;
      scb_spoiled_words = '0;
      if (sca_high)
        race("scb rose with sca high");
      else if (below($realtime - sca_fall, T_SCAN_GAP_MIN))
        race($sformatf("scb rose %0.3f ns after sca fell, T_SCAN_GAP_MIN %0.3f ns",
                       $realtime - sca_fall, T_SCAN_GAP_MIN));
      if (!scb_spoiled)
        capture_l2();
      scan_collision(open_writes());
    end

  // End a capture
  always @(scb)
    if (scb === 1'b0 && scb_high) begin
      scb_high = 0;
      scb_fall = $realtime;
      if (below($realtime - scb_rise, T_SCAN_HIGH_MIN)) begin
        scan_warn($sformatf("scb high %0.3f ns below T_SCAN_HIGH_MIN %0.3f ns, every L2 X",
                            $realtime - scb_rise, T_SCAN_HIGH_MIN));
        scb_spoiled = 1;
      end
      if (scb_spoiled)
        spoil_l2();
      else
        capture_l2();
    end

  // Drive so from the last L2
  wire last_l2 = l2[15][15];

  always @(last_l2)
    so <= #(T_SCAN_OUT) last_l2;

endmodule
