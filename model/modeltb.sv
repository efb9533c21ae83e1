// rf16x16 model testbench

`timescale 1ns/1ps

module modeltb;

  localparam real PERIOD    = 5.0;
  localparam real SETTLE    = 2.5;
  localparam real CLK_HIGH  = 1.0;
  localparam real EARLY     = 0.2;
  localparam real LATE      = 0.1;
  localparam real SKEW      = 0.1;
  localparam real SHORT     = 0.5;
  localparam real MARGIN    = 0.01;
  localparam real TOLERANCE = 0.001;
  localparam real SCAN_MARGIN = 0.02;
  localparam int  SEED_IN    = 1;
  localparam int  SEED_WORDS = 2;
  localparam int  SEED_OUT   = 3;
  localparam int  SEED_RULES = 4;
  localparam int  REPORTS   = 20;
  localparam int  PORTS     = 3;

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

  rf16x16 dut (.*);

  logic [15:0] expected [16];
  logic [15:0] got [PORTS];
  logic [15:0] extra [PORTS];
  real         clk_edge;
  real         rose [PORTS];
  real         fell [PORTS];
  bit          check_idle = 1;
  int          errors = 0;
  int          checks = 0;
  int          reports = 0;

  function automatic real access(input int p);
    return p == 0 ? dut.T_ACCESS0 : p == 1 ? dut.T_ACCESS1 : dut.T_ACCESS2;
  endfunction

  function automatic logic [15:0] dout(input int p);
    return p == 0 ? dout0 : p == 1 ? dout1 : dout2;
  endfunction

  function automatic real slowest_access();
    real slowest = 0.0;
    for (int p = 0; p < PORTS; p++)
      if (access(p) > slowest)
        slowest = access(p);
    return slowest;
  endfunction

  task automatic set_read(input int p, input logic [3:0] address);
    case (p)
      0: ra0 = address;
      1: ra1 = address;
      default: ra2 = address;
    endcase
  endtask

  task automatic set_reads(input logic [3:0] address);
    ra0 = address;
    ra1 = address;
    ra2 = address;
  endtask

  // Count errors, and print only the first few failures
  function automatic void fail(input int count, input string what);
    errors += count;
    if (reports < REPORTS)
      $display("FAIL %0.3f ns: %s", $realtime, what);
    reports++;
  endfunction

  function automatic int wrong_bits(input logic [15:0] value, input logic [15:0] want);
    int count = 0;
    if (value === want)
      return 0;
    for (int b = 0; b < 16; b++)
      if (value[b] !== want[b])
        count++;
    return count;
  endfunction

  task automatic check_value(input logic [15:0] value, input logic [15:0] want, input string what);
    int count;
    checks++;
    count = wrong_bits(value, want);
    if (count)
      fail(count, $sformatf("%s, got %h, expected %h", what, value, want));
  endtask

  task automatic check_read(input int p, input logic [15:0] want, input string what);
    check_value(got[p], want, $sformatf("%s, read port %0d", what, p));
  endtask

  task automatic idle(input int p, input string when);
    check_value(dout(p), '0, $sformatf("dout%0d %s, not idle low", p, when));
  endtask

  // Record the edges of each read port's pulses
  always @(dout0)
    if (dout0 === '0)
      fell[0] = $realtime;
    else if (!$isunknown(dout0))
      rose[0] = $realtime;

  always @(dout1)
    if (dout1 === '0)
      fell[1] = $realtime;
    else if (!$isunknown(dout1))
      rose[1] = $realtime;

  always @(dout2)
    if (dout2 === '0)
      fell[2] = $realtime;
    else if (!$isunknown(dout2))
      rose[2] = $realtime;

  // Sample a read port at the middle of its pulse, and check it idles low before and after
  task automatic sample(input int p, input bit idle_checks);
    fork
      if (idle_checks) begin
        #(access(p) / 2) idle(p, "before the pulse");
        #((access(p) + dut.T_PULSE + PERIOD) / 2 - access(p) / 2) idle(p, "after the pulse");
      end
    join_none
    #(access(p) + dut.T_PULSE / 2) got[p] = dout(p);
  endtask

  // Run one cycle on the present inputs, returning once the pulses end and the inputs may change
  task automatic cycle(input bit write0 = 0, input bit write1 = 0, input real clk_high = CLK_HIGH,
                       input real we0_high = CLK_HIGH, input real we1_high = CLK_HIGH,
                       input real we1_skew = 0.0, input real settle = SETTLE);
    real start;
    real slowest;
    real finish;
    start = $realtime;
    slowest = slowest_access();
    finish = start + settle + slowest + dut.T_PULSE + TOLERANCE;
    if (finish < start + settle + SETTLE)
      finish = start + settle + SETTLE;
    fork
      begin
        #(settle) clk = 1;
        clk_edge = $realtime;
        #(clk_high) clk = 0;
      end
      if (write0) begin
        #(settle) we0 = 1;
        #(we0_high) we0 = 0;
      end
      if (write1) begin
        #(settle + we1_skew) we1 = 1;
        #(we1_high) we1 = 0;
      end
      begin
        #(settle);
        fork
          sample(0, check_idle);
          sample(1, check_idle);
          sample(2, check_idle);
        join
      end
    join
    if ($realtime < finish)
      #(finish - $realtime);
  endtask

  task automatic set_address(input int port, input logic [3:0] address);
    if (port == 0)
      wa0 = address;
    else
      wa1 = address;
  endtask

  task automatic set_enable(input int port, input logic value);
    if (port == 0)
      we0 = value;
    else
      we1 = value;
  endtask

  task automatic enable_pulse(input int port, input real high);
    set_enable(port, 1);
    #(high) set_enable(port, 0);
  endtask

  function automatic real write_time(input int port);
    return port == 0 ? dut.T_WRITE0 : dut.T_WRITE1;
  endfunction

  function automatic real write_period(input int port);
    return port == 0 ? dut.T_WPERIOD0 : dut.T_WPERIOD1;
  endfunction

  task automatic check_warnings(input int count, input bit warned, input string what);
    checks++;
    if (warned && dut.warnings == count)
      fail(1, {what, ", no warning"});
    else if (!warned && dut.warnings != count)
      fail(1, {what, ", unexpected warning"});
  endtask

  task automatic set_data(input int port, input logic [15:0] data);
    if (port == 0)
      wd0 = data;
    else
      wd1 = data;
  endtask

  // Write one word through one port while every read port looks elsewhere
  task automatic write_word(input int port, input logic [3:0] address, input logic [15:0] data);
    set_address(port, address);
    set_data(port, data);
    set_reads(address ^ 4'd8);
    cycle(.write0(port == 0), .write1(port == 1));
    expected[address] = data;
  endtask

  // Read every word through every port, port 0 going up, port 1 down and port 2 half the array ahead
  task automatic read_all(input string what);
    logic [3:0] word [PORTS];
    for (int w = 0; w < 16; w++) begin
      word[0] = w;
      word[1] = 15 - w;
      word[2] = w + 8;
      ra0 = word[0];
      ra1 = word[1];
      ra2 = word[2];
      cycle();
      for (int p = 0; p < PORTS; p++)
        check_read(p, expected[word[p]], $sformatf("%s, word %0d", what, word[p]));
    end
  endtask

  task automatic read_word(input logic [3:0] address);
    set_reads(address);
    cycle();
  endtask

  task automatic check_word(input logic [3:0] address, input logic [15:0] want, input string what);
    read_word(address);
    for (int p = 0; p < PORTS; p++)
      check_read(p, want, $sformatf("%s, word %0d", what, address));
  endtask

  task automatic check_timing(input int p, input string what);
    checks++;
    if (!(rose[p] > clk_edge && fell[p] > rose[p])) begin
      fail(1, $sformatf("%s, no pulse on dout%0d", what, p));
      return;
    end
    if (rose[p] - clk_edge > access(p) + TOLERANCE || rose[p] - clk_edge < access(p) - TOLERANCE)
      fail(1, $sformatf("%s, dout%0d rose %0.4f ns after clk, expected %0.4f ns",
                        what, p, rose[p] - clk_edge, access(p)));
    if (fell[p] - rose[p] > dut.T_PULSE + TOLERANCE || fell[p] - rose[p] < dut.T_PULSE - TOLERANCE)
      fail(1, $sformatf("%s, dout%0d pulse %0.4f ns wide, expected %0.4f ns",
                        what, p, fell[p] - rose[p], dut.T_PULSE));
  endtask

  task automatic section(input string name);
    $display("%s: done, %0d errors so far", name, errors);
  endtask

  task automatic power_up();
    for (int k = 0; k < 10; k++) begin
      #(SETTLE / 10);
      for (int p = 0; p < PORTS; p++)
        idle(p, "before the first edge");
    end
    for (int w = 0; w < 16; w++)
      expected[w] = 'x;
    read_all("never written");
    section("power-up and never-written words");
  endtask

  task automatic checkerboards(input int port);
    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int w = 0; w < 16; w++)
        write_word(port, w, (w % 2 == 0) ^ inverse ? 16'h5555 : 16'haaaa);
      read_all($sformatf("checkerboard %0d, write port %0d", inverse, port));
    end
    section($sformatf("checkerboard and inverse through write port %0d", port));
  endtask

  // Walk a single 1 through all 256 bits, clearing the word it leaves
  task automatic walking_one(input int port);
    for (int w = 0; w < 16; w++)
      write_word(port, w, '0);
    for (int k = 0; k < 256; k++) begin
      if (k > 0 && k % 16 == 0)
        write_word(port, k / 16 - 1, '0);
      write_word(port, k / 16, 16'd1 << (k % 16));
      read_all($sformatf("walking one at bit %0d, write port %0d", k, port));
    end
    section($sformatf("walking one through write port %0d", port));
  endtask

  task automatic access_timing();
    write_word(0, 3, '1);
    write_word(1, 4, 16'h8001);
    write_word(0, 5, 16'h5555);
    for (int w = 3; w < 6; w++) begin
      read_word(w);
      for (int p = 0; p < PORTS; p++) begin
        check_timing(p, $sformatf("read of word %0d", w));
        check_read(p, expected[w], $sformatf("timed read of word %0d", w));
      end
    end

    // Read three different words at once
    ra0 = 3;
    ra1 = 5;
    ra2 = 4;
    cycle();
    check_timing(0, "read of word 3 beside words 4 and 5");
    check_timing(1, "read of word 5 beside words 3 and 4");
    check_timing(2, "read of word 4 beside words 3 and 5");
    check_read(2, 16'h8001, "read of word 4 beside words 3 and 5");
    section("access and pulse timing");
  endtask

  task automatic port_priority();
    // Write opposite data to one word, we1 early
    wa0 = 6;
    wd0 = 16'h0f0f;
    wa1 = 6;
    wd1 = 16'hf0f0;
    set_reads(0);
    cycle(.write0(1), .write1(1), .we1_skew(-SKEW));
    check_word(6, 16'h0f0f, "both ports, we1 early");

    // Swap the data, we1 late
    wd0 = 16'hf0f0;
    wd1 = 16'h0f0f;
    cycle(.write0(1), .write1(1), .we1_skew(SKEW));
    check_word(6, 16'hf0f0, "both ports, we1 late");

    // Write port 1 alone while wa0 holds the same word
    wd0 = 16'hffff;
    wd1 = 16'h5a5a;
    cycle(.write1(1));
    check_word(6, 16'h5a5a, "port 1 alone on the word at wa0");

    // Write two different words at once
    wa0 = 7;
    wd0 = 16'h1234;
    wa1 = 8;
    wd1 = 16'h4321;
    cycle(.write0(1), .write1(1));
    check_word(7, 16'h1234, "ports on different words, port 0");
    check_word(8, 16'h4321, "ports on different words, port 1");
    section("port priority");
  endtask

  task automatic check_reads(input logic [15:0] want, input string what);
    for (int p = 0; p < PORTS; p++)
      check_read(p, want, what);
  endtask

  task automatic clock_rules();
    // Read with clk high too short
    write_word(0, 9, 16'hc3c3);
    set_reads(9);
    cycle(.clk_high(0.3));
    check_reads('x, "clk high 0.3 ns");
    cycle();
    check_reads(16'hc3c3, "normal read after clk high 0.3 ns");

    // Read with clk high too long, then sample after the limit
    fork
      cycle(.clk_high(3.0));
      #(SETTLE + dut.T_CLK_HIGH_MAX + dut.T_PULSE / 2)
        for (int p = 0; p < PORTS; p++)
          extra[p] = dout(p);
    join
    check_reads(16'hc3c3, "read with clk high 3 ns");
    for (int p = 0; p < PORTS; p++)
      check_value(extra[p], 'x, $sformatf("dout%0d once clk high passes the limit", p));
    cycle();
    check_reads(16'hc3c3, "normal read after clk high 3 ns");

    // Read twice with the clock period short of T_CYCLE
    write_word(0, 1, 16'hbeef);
    write_word(0, 0, 16'h4d2e);
    set_reads(1);
    fork
      cycle(.clk_high((dut.T_CYCLE - SHORT) / 2));
      #(SETTLE + access(0) + dut.T_PULSE / 2) extra[0] = dout0;
      #(SETTLE + access(1) + dut.T_PULSE / 2) extra[1] = dout1;
      #(SETTLE + access(2) + dut.T_PULSE / 2) extra[2] = dout2;
      #(SETTLE + (dut.T_CYCLE - SHORT) / 2) set_reads(0);
      #(dut.T_CYCLE - SHORT) cycle(.clk_high((dut.T_CYCLE - SHORT) / 2));
    join
    for (int p = 0; p < PORTS; p++)
      check_value(extra[p], 16'hbeef, $sformatf("read port %0d before the short period", p));
    check_reads('x, "clk period short of T_CYCLE");
    cycle();
    check_reads(16'h4d2e, "normal read after the short period");
  endtask

  task automatic read_address_rules();
    write_word(0, 11, 16'h0ff0);
    write_word(0, 12, 16'hf00f);

    // Change the read addresses just before the edge
    set_reads(11);
    fork
      cycle();
      #(SETTLE - EARLY) set_reads(12);
    join
    check_reads('x, "ra setup 0.2 ns");

    // Change them just after the edge
    set_reads(11);
    fork
      cycle();
      #(SETTLE + LATE) set_reads(12);
    join
    check_reads('x, "ra hold 0.1 ns");
    check_word(12, 16'hf00f, "normal read after the address violations");
  endtask

  // Move one port's read address from word 11 to word 12 at the given time from the edge
  // The other ports stay on word 12 and must read it whatever the moving port does.
  task automatic address_move(input int port, input real offset, input bit good, input string what);
    int seen;
    set_reads(12);
    set_read(port, offset < 0 ? 4'd11 : 4'd12);
    seen = dut.warnings;
    fork
      cycle();
      #(SETTLE + offset) set_read(port, offset < 0 ? 4'd12 : 4'd11);
    join
    check_warnings(seen, !good, what);
    for (int p = 0; p < PORTS; p++)
      check_read(p, p != port || good ? 16'hf00f : 'x, what);
  endtask

  // Read word 12 with clk high for the given time, and look for an X pulse past T_CLK_HIGH_MAX
  task automatic clock_high(input real high, input bit good, input bit long_rule, input string what);
    int seen;
    set_reads(12);
    seen = dut.warnings;
    fork
      cycle(.clk_high(high));
      #(SETTLE + dut.T_CLK_HIGH_MAX + dut.T_PULSE / 2)
        for (int p = 0; p < PORTS; p++)
          extra[p] = dout(p);
    join
    check_warnings(seen, !good, what);
    for (int p = 0; p < PORTS; p++) begin
      check_read(p, good || long_rule ? 16'hf00f : 'x, what);
      if (long_rule)
        check_value(extra[p], good ? '0 : 'x, $sformatf("%s, dout%0d past the limit", what, p));
    end
  endtask

  // Check each read rule on every port just inside and just outside its bound
  task automatic read_rule_bounds();
    write_word(0, 11, 16'h0ff0);
    write_word(0, 12, 16'hf00f);
    for (int p = 0; p < PORTS; p++) begin
      address_move(p, -(dut.T_SETUP + MARGIN), 1,
                   $sformatf("ra%0d %0.3f ns before clk", p, dut.T_SETUP + MARGIN));
      address_move(p, -(dut.T_SETUP - MARGIN), 0,
                   $sformatf("ra%0d %0.3f ns before clk", p, dut.T_SETUP - MARGIN));
      address_move(p, dut.T_HOLD + MARGIN, 1,
                   $sformatf("ra%0d %0.3f ns after clk", p, dut.T_HOLD + MARGIN));
      address_move(p, dut.T_HOLD - MARGIN, 0,
                   $sformatf("ra%0d %0.3f ns after clk", p, dut.T_HOLD - MARGIN));
    end
    clock_high(dut.T_CLK_HIGH_MIN + MARGIN, 1, 0, "clk high just above T_CLK_HIGH_MIN");
    clock_high(dut.T_CLK_HIGH_MIN - MARGIN, 0, 0, "clk high just below T_CLK_HIGH_MIN");
    clock_high(dut.T_CLK_HIGH_MAX - MARGIN, 1, 1, "clk high just below T_CLK_HIGH_MAX");
    clock_high(dut.T_CLK_HIGH_MAX + MARGIN, 0, 1, "clk high just above T_CLK_HIGH_MAX");
    check_word(12, 16'hf00f, "normal read after the bounds of the read rules");
    section("read rules on every port at their bounds");
  endtask

  task automatic write_rules(input int port);
    // Write with the enable too short, then too long
    write_word(port, 10, 16'h3c3c);
    cycle(.write0(port == 0), .write1(port == 1), .we0_high(0.3), .we1_high(0.3));
    check_word(10, 'x, $sformatf("we%0d high 0.3 ns", port));
    write_word(port, 10, 16'h3c3c);
    cycle(.write0(port == 0), .write1(port == 1), .we0_high(3.5), .we1_high(3.5));
    check_word(10, 'x, $sformatf("we%0d high 3.5 ns", port));

    // Move the write address from word 13 to 14 just before the edge
    write_word(port, 13, 16'h1111);
    write_word(port, 14, 16'h2222);
    write_word(port, 15, 16'h4444);
    fork
      write_word(port, 13, 16'h8888);
      #(SETTLE - EARLY) set_address(port, 14);
    join
    check_word(13, 'x, $sformatf("wa%0d setup 0.2 ns, old word", port));
    check_word(14, 'x, $sformatf("wa%0d setup 0.2 ns, new word", port));
    check_word(15, 16'h4444, $sformatf("wa%0d setup 0.2 ns, other word", port));

    // Move it just after the edge
    write_word(port, 13, 16'h1111);
    write_word(port, 14, 16'h2222);
    fork
      write_word(port, 13, 16'h8888);
      #(SETTLE + LATE) set_address(port, 14);
    join
    check_word(13, 'x, $sformatf("wa%0d hold 0.1 ns, old word", port));
    check_word(14, 'x, $sformatf("wa%0d hold 0.1 ns, new word", port));
    check_word(15, 16'h4444, $sformatf("wa%0d hold 0.1 ns, other word", port));

    // Change the write data just before, then just after the edge
    write_word(port, 13, 16'h1111);
    fork
      write_word(port, 13, 16'h8888);
      #(SETTLE - EARLY) set_data(port, 16'h7777);
    join
    check_word(13, 'x, $sformatf("wd%0d setup 0.2 ns", port));
    write_word(port, 13, 16'h1111);
    fork
      write_word(port, 13, 16'h8888);
      #(SETTLE + LATE) set_data(port, 16'h7777);
    join
    check_word(13, 'x, $sformatf("wd%0d hold 0.1 ns", port));
    check_word(15, 16'h4444, $sformatf("wd%0d violations, other word", port));

    // Read the word being written on every port
    write_word(port, 2, 16'h6666);
    set_address(port, 2);
    set_data(port, 16'h9999);
    set_reads(2);
    cycle(.write0(port == 0), .write1(port == 1));
    check_reads('x, $sformatf("read of the word write port %0d is writing", port));
    check_word(2, 16'h9999, $sformatf("read after write port %0d wrote", port));

    // Read it on one port while the others read word 15
    for (int reader = 0; reader < PORTS; reader++) begin
      write_word(port, 2, 16'h6666);
      set_address(port, 2);
      set_data(port, 16'h9999);
      set_reads(15);
      set_read(reader, 2);
      cycle(.write0(port == 0), .write1(port == 1));
      for (int p = 0; p < PORTS; p++)
        check_read(p, p == reader ? 'x : 16'h4444,
                   $sformatf("read port %0d on the word write port %0d is writing", reader, port));
    end
  endtask

  // Read twice, the second edge one period after the first
  task automatic read_period(input real period, input bit good);
    int seen;
    string what;
    what = $sformatf("reads %0.3f ns apart, T_CYCLE %0.3f ns", period, dut.T_CYCLE);
    write_word(0, 1, 16'hbeef);
    write_word(0, 0, 16'h4d2e);
    set_reads(1);
    seen = dut.warnings;
    fork
      cycle(.clk_high(period / 2));
      #(SETTLE + access(0) + dut.T_PULSE / 2) extra[0] = dout0;
      #(SETTLE + access(1) + dut.T_PULSE / 2) extra[1] = dout1;
      #(SETTLE + access(2) + dut.T_PULSE / 2) extra[2] = dout2;
      #(SETTLE + period / 2) set_reads(0);
      #(period) cycle(.clk_high(period / 2));
    join
    check_warnings(seen, !good, what);
    for (int p = 0; p < PORTS; p++) begin
      check_value(extra[p], 16'hbeef, $sformatf("%s, first read, port %0d", what, p));
      check_read(p, good ? 16'h4d2e : 'x, {what, ", second read"});
    end
  endtask

  // Write words 3 and 4 through one port, the second edge one period after the first
  task automatic write_period_rule(input int port, input real period, input bit good);
    int seen;
    string what;
    what = $sformatf("writes of port %0d %0.3f ns apart, T_WPERIOD%0d %0.3f ns",
                     port, period, port, write_period(port));
    write_word(port, 3, 16'h0001);
    write_word(port, 4, 16'h0002);
    set_address(port, 3);
    set_data(port, 16'h1357);
    seen = dut.warnings;
    #(SETTLE);
    fork
      enable_pulse(port, period / 2);
      #(period / 2) begin
        set_address(port, 4);
        set_data(port, 16'h2468);
      end
      #(period) enable_pulse(port, period / 2);
    join
    #(SETTLE + write_time(port));
    check_warnings(seen, !good, what);
    check_word(3, 16'h1357, {what, ", first word"});
    check_word(4, good ? 16'h2468 : 'x, {what, ", second word"});
  endtask

  // Write word 9 through both ports, we1 rising gap ns after we0
  task automatic collide(input real gap, input logic [15:0] want, input string what);
    int seen;
    write_word(0, 9, 16'h0000);
    wa0 = 9;
    wa1 = 9;
    wd0 = 16'h0ff0;
    wd1 = 16'hf00f;
    seen = dut.warnings;
    #(SETTLE);
    fork
      #(gap < 0 ? -gap : 0) enable_pulse(0, CLK_HIGH);
      #(gap > 0 ? gap : 0) enable_pulse(1, CLK_HIGH);
    join
    #(SETTLE + dut.T_WRITE1);
    check_warnings(seen, 0, what);
    check_word(9, want, what);
  endtask

  // Read word 2 with the clock edge delay ns after a write of it starts
  task automatic read_after_write(input int port, input real delay, input bit good);
    int seen;
    string what;
    what = $sformatf("read %0.3f ns after write port %0d starts, T_WRITE%0d %0.3f ns",
                     delay, port, port, write_time(port));
    write_word(port, 2, 16'h6666);
    set_address(port, 2);
    set_data(port, 16'h9999);
    set_reads(2);
    seen = dut.warnings;
    fork
      #(SETTLE) enable_pulse(port, CLK_HIGH);
      cycle(.settle(SETTLE + delay));
    join
    check_warnings(seen, !good, what);
    check_reads(good ? 16'h9999 : 'x, what);
  endtask

  // Check each period and window rule just inside and just outside its bound
  task automatic period_rules();
    read_period(dut.T_CYCLE + MARGIN, 1);
    read_period(dut.T_CYCLE - MARGIN, 0);
    for (int port = 0; port < 2; port++) begin
      write_period_rule(port, write_period(port) + MARGIN, 1);
      write_period_rule(port, write_period(port) - MARGIN, 0);
      read_after_write(port, write_time(port) + MARGIN, 1);
      read_after_write(port, write_time(port) - MARGIN, 0);
    end

    // Port 1's window is the longer one
    read_after_write(1, dut.T_WRITE0 + MARGIN, 0);

    // Port 0 first wins while its window is open, then port 1 writes after it
    collide(dut.T_WRITE0 - MARGIN, 16'h0ff0, "we1 just inside port 0's window");
    collide(dut.T_WRITE0 + MARGIN, 16'hf00f, "we1 just after port 0's window");

    // Port 1 first loses to port 0 whether or not its window is still open
    collide(-(dut.T_WRITE1 - MARGIN), 16'h0ff0, "we0 just inside port 1's window");
    collide(-(dut.T_WRITE1 + MARGIN), 16'h0ff0, "we0 just after port 1's window");
    section("period and window rules");
  endtask

  // Scan chain, stage 16 * word + bit
  function automatic logic [255:0] expected_chain();
    logic [255:0] chain;
    for (int w = 0; w < 16; w++)
      chain[16 * w +: 16] = expected[w];
    return chain;
  endfunction

  function automatic void expect_chain(input logic [255:0] chain);
    for (int w = 0; w < 16; w++)
      expected[w] = chain[16 * w +: 16];
  endfunction

  function automatic logic [255:0] random_chain(input int seed);
    logic [255:0] chain;
    int state;
    state = seed;
    for (int k = 0; k < 8; k++)
      chain[32 * k +: 32] = $random(state);
    return chain;
  endfunction

  function automatic logic [255:0] shifted(input logic [255:0] chain, input logic data);
    return {chain[254:0], data};
  endfunction

  function automatic string clock_name(input bit clock_b);
    return clock_b ? "scb" : "sca";
  endfunction

  task automatic set_scan_clock(input bit clock_b, input logic value);
    if (clock_b)
      scb = value;
    else
      sca = value;
  endtask

  task automatic pulse(input bit clock_b, input real high);
    set_scan_clock(clock_b, 1);
    #(high) set_scan_clock(clock_b, 0);
  endtask

  // Shift one stage at the shortest pulses and gaps the model allows
  task automatic shift(input logic data);
    si = data;
    #(dut.T_SCAN_GAP_MIN) pulse(0, dut.T_SCAN_HIGH_MIN);
    #(dut.T_SCAN_GAP_MIN) pulse(1, dut.T_SCAN_HIGH_MIN);
  endtask

  task automatic capture();
    #(dut.T_SCAN_GAP_MIN) pulse(1, dut.T_SCAN_HIGH_MIN);
  endtask

  // Sample so on both sides of T_SCAN_OUT from the rise of scb
  task automatic sample_so(input real rise, output logic so_early, output logic so_late);
    #(rise + dut.T_SCAN_OUT - SCAN_MARGIN) so_early = so;
    #(2 * SCAN_MARGIN) so_late = so;
  endtask

  task automatic check_bit(input logic value, input logic want, input string what);
    checks++;
    if (value !== want)
      fail(1, $sformatf("%s, got %b, expected %b", what, value, want));
  endtask

  task automatic check_so(input logic so_early, input logic so_late, input logic old, input logic want,
                          input string what);
    check_bit(so_early, old, $sformatf("%s, so %0.3f ns after scb", what, dut.T_SCAN_OUT - SCAN_MARGIN));
    check_bit(so_late, want, $sformatf("%s, so %0.3f ns after scb", what, dut.T_SCAN_OUT + SCAN_MARGIN));
  endtask

  // Look at the L2 latches inside the model, which reach no pin but so
  task automatic check_l2(input logic [255:0] want, input string what);
    for (int w = 0; w < 16; w++)
      check_value(dut.l2[w], want[16 * w +: 16], $sformatf("%s, L2 of word %0d", what, w));
    check_bit(so, want[255], {what, ", so"});
  endtask

  // Write a chain into L1 through both write ports, then capture it into L2
  task automatic prime(input logic [255:0] chain);
    for (int w = 0; w < 16; w++)
      write_word(w % 2, w, chain[16 * w +: 16]);
    capture();
    #(dut.T_SCAN_OUT + SCAN_MARGIN);
  endtask

  // Prime, then invert word 15 of L1 alone, so that a capture shows on so
  task automatic prime_apart(input logic [255:0] chain, output logic [255:0] l1);
    prime(chain);
    write_word(0, 15, ~chain[255:240]);
    l1 = expected_chain();
  endtask

  task automatic scan_in();
    logic [255:0] chain;
    int seen;
    chain = random_chain(SEED_IN);
    seen = dut.warnings;
    for (int k = 255; k >= 0; k--)
      shift(chain[k]);
    #(dut.T_SCAN_GAP_MIN);
    expect_chain(chain);
    check_l2(chain, "256 shifts in");
    read_all("256 bits shifted in");
    check_warnings(seen, 0, "256 shifts in, then reads");
    section("shift of 256 bits into the array");
  endtask

  task automatic scan_out();
    logic [255:0] written;
    logic [255:0] chain;
    logic         so_early;
    logic         so_late;
    logic         old;
    logic         want;
    int           seen;
    written = random_chain(SEED_WORDS);
    chain = random_chain(SEED_OUT);
    for (int w = 0; w < 16; w++)
      write_word(w % 2, w, written[16 * w +: 16]);
    old = so;
    seen = dut.warnings;

    // Capture the written words
    fork
      capture();
      sample_so(dut.T_SCAN_GAP_MIN, so_early, so_late);
    join
    check_so(so_early, so_late, old, written[255], "capture");

    // Shift them out while the second chain goes in
    old = written[255];
    for (int k = 1; k <= 256; k++) begin
      fork
        shift(chain[256 - k]);
        sample_so(2 * dut.T_SCAN_GAP_MIN + dut.T_SCAN_HIGH_MIN, so_early, so_late);
      join
      want = k < 256 ? written[255 - k] : chain[255];
      check_so(so_early, so_late, old, want, $sformatf("shift %0d out", k));
      old = want;
    end
    #(dut.T_SCAN_GAP_MIN);
    expect_chain(chain);
    check_l2(chain, "256 shifts out");
    read_all("second chain shifted in");
    check_warnings(seen, 0, "capture, 256 shifts out, then reads");
    section("capture and shift of every written bit out");
  endtask

  // Pulse one scan clock for the given time
  task automatic scan_width(input bit clock_b, input real high, input bit good);
    logic [255:0] base;
    logic [255:0] l1;
    string        what;
    int           seen;
    what = $sformatf("%s high %0.3f ns", clock_name(clock_b), high);
    base = random_chain(SEED_RULES);
    prime_apart(base, l1);
    si = 1;
    seen = dut.warnings;
    #(dut.T_SCAN_GAP_MIN) pulse(clock_b, high);
    #(dut.T_SCAN_OUT + SCAN_MARGIN);
    check_warnings(seen, !good, what);
    if (clock_b) begin
      expect_chain(l1);
      check_l2(good ? l1 : 'x, what);
    end else begin
      expect_chain(good ? shifted(base, 1) : 'x);
      check_l2(base, what);
    end
    read_all(what);
  endtask

  // Pulse one scan clock, then the other the given gap after its fall
  task automatic scan_gap(input bit b_first, input real gap, input bit good);
    logic [255:0] base;
    logic [255:0] l1;
    string        what;
    int           seen;
    what = $sformatf("%s %0.3f ns after %s", clock_name(!b_first), gap, clock_name(b_first));
    base = random_chain(SEED_RULES);
    prime_apart(base, l1);
    si = 1;
    seen = dut.warnings;
    #(dut.T_SCAN_GAP_MIN) pulse(b_first, dut.T_SCAN_HIGH_MIN);
    #(gap) pulse(!b_first, dut.T_SCAN_HIGH_MIN);
    #(dut.T_SCAN_OUT + SCAN_MARGIN);
    check_warnings(seen, !good, what);
    if (!good) begin
      expect_chain('x);
      check_l2('x, what);
    end else if (b_first) begin
      expect_chain(shifted(l1, 1));
      check_l2(l1, what);
    end else begin
      expect_chain(shifted(base, 1));
      check_l2(shifted(base, 1), what);
    end
    read_all(what);
  endtask

  // Raise the second clock the given time after the first, while the first is still high
  task automatic scan_overlap(input bit b_first, input real delay);
    logic [255:0] l1;
    string        what;
    int           seen;
    what = $sformatf("%s rising %0.3f ns after %s", clock_name(!b_first), delay, clock_name(b_first));
    prime_apart(random_chain(SEED_RULES), l1);
    si = 1;
    seen = dut.warnings;
    fork
      #(dut.T_SCAN_GAP_MIN) pulse(b_first, dut.T_SCAN_HIGH_MIN);
      #(dut.T_SCAN_GAP_MIN + delay) pulse(!b_first, dut.T_SCAN_HIGH_MIN);
    join
    #(dut.T_SCAN_OUT + SCAN_MARGIN);
    check_warnings(seen, 1, what);
    expect_chain('x);
    check_l2('x, what);
    read_all(what);
  endtask

  // Read word 15 with a scan pulse starting the given time after the clk edge
  task automatic scan_read(input bit clock_b, input real offset);
    logic [255:0] base;
    logic [255:0] l1;
    logic [255:0] loaded;
    bit           spoiled;
    string        what;
    int           seen;
    what = $sformatf("read with %s rising %0.3f ns after clk", clock_name(clock_b), offset);
    base = random_chain(SEED_RULES);
    prime_apart(base, l1);
    loaded = clock_b ? l1 : shifted(base, 1);
    si = 1;
    set_reads(15);
    seen = dut.warnings;
    fork
      cycle();
      #(SETTLE + offset) pulse(clock_b, dut.T_SCAN_HIGH_MIN);
    join
    spoiled = 0;
    for (int p = 0; p < PORTS; p++)
      if (offset + dut.T_SCAN_HIGH_MIN < 0)
        check_read(p, loaded[255:240], what);
      else if (offset > access(p))
        check_read(p, l1[255:240], what);
      else begin
        check_read(p, 'x, what);
        spoiled = 1;
      end
    check_warnings(seen, spoiled, what);
    check_word(15, loaded[255:240], {what, ", read again"});
  endtask

  // Write word 5 through one port with a scan pulse starting the given time after the we edge
  task automatic scan_write(input int port, input bit clock_b, input real offset);
    logic [255:0] base;
    logic [255:0] l1;
    logic [255:0] l2;
    logic [15:0]  data;
    bit           ahead;
    bit           good;
    string        what;
    int           seen;
    what = $sformatf("write through port %0d with %s rising %0.3f ns after we%0d",
                     port, clock_name(clock_b), offset, port);
    ahead = offset + dut.T_SCAN_HIGH_MIN < 0;
    good = ahead || offset > write_time(port);
    base = random_chain(SEED_RULES);
    prime_apart(base, l1);
    data = ~l1[95:80];
    set_address(port, 5);
    set_data(port, data);
    si = 1;
    seen = dut.warnings;
    fork
      #(SETTLE) enable_pulse(port, CLK_HIGH);
      #(SETTLE + offset) pulse(clock_b, dut.T_SCAN_HIGH_MIN);
    join
    #(SETTLE + write_time(port));
    check_warnings(seen, !good, what);

    // Work out the latches that the pulse and the write leave
    if (clock_b) begin
      l2 = l1;
      l1[95:80] = good ? data : 'x;
      if (!ahead)
        l2 = l1;
    end else begin
      l2 = base;
      l1 = good ? shifted(base, 1) : 'x;
      if (ahead)
        l1[95:80] = data;
    end
    expect_chain(l1);
    check_l2(l2, what);
    read_all(what);
  endtask

  // Change si the given time after the rise of sca, last in its time step if asked
  task automatic scan_data_move(input real offset, input bit good, input bit last = 0);
    logic [255:0] base;
    string        what;
    int           seen;
    what = $sformatf("si changing %0.3f ns after sca rises", offset);
    if (last)
      what = {what, ", last in its time step"};
    base = random_chain(SEED_RULES);
    prime(base);
    si = 0;
    seen = dut.warnings;
    fork
      #(SETTLE) pulse(0, dut.T_SCAN_HIGH_MIN);
      begin
        #(SETTLE + offset);
        // Let the edge of sca in the same step go first
        if (last)
          #0;
        si = 1;
      end
    join
    #(SETTLE);
    check_warnings(seen, !good, what);
    expect_chain(shifted(base, !good ? 1'bx : offset < 0 ? 1'b1 : 1'b0));
    check_l2(base, what);
    read_all(what);
  endtask

  // Check each scan rule just inside and just outside its bound
  task automatic scan_rules();
    for (int clock_b = 0; clock_b < 2; clock_b++) begin
      scan_width(clock_b, dut.T_SCAN_HIGH_MIN, 1);
      scan_width(clock_b, dut.T_SCAN_HIGH_MIN - SCAN_MARGIN, 0);
      scan_gap(clock_b, dut.T_SCAN_GAP_MIN, 1);
      scan_gap(clock_b, dut.T_SCAN_GAP_MIN - SCAN_MARGIN, 0);
      scan_overlap(clock_b, dut.T_SCAN_HIGH_MIN / 2);
      scan_overlap(clock_b, 0.0);
    end
    section("scan clock width, gap and overlap");

    scan_data_move(-SCAN_MARGIN, 1);
    scan_data_move(0.0, 0);
    scan_data_move(dut.T_SCAN_HIGH_MIN / 2, 0);
    scan_data_move(dut.T_SCAN_HIGH_MIN, 0);
    scan_data_move(dut.T_SCAN_HIGH_MIN, 0, 1);
    scan_data_move(dut.T_SCAN_HIGH_MIN + SCAN_MARGIN, 1);
    section("si against sca");

    for (int clock_b = 0; clock_b < 2; clock_b++) begin
      scan_read(clock_b, -(dut.T_SCAN_HIGH_MIN + SCAN_MARGIN));
      scan_read(clock_b, -(dut.T_SCAN_HIGH_MIN - SCAN_MARGIN));
      scan_read(clock_b, -dut.T_SCAN_HIGH_MIN / 2);
      for (int p = 0; p < PORTS; p++) begin
        scan_read(clock_b, access(p) - SCAN_MARGIN);
        scan_read(clock_b, access(p) + SCAN_MARGIN);
      end
    end
    section("reads against scan clocks");

    for (int port = 0; port < 2; port++)
      for (int clock_b = 0; clock_b < 2; clock_b++) begin
        scan_write(port, clock_b, -(dut.T_SCAN_HIGH_MIN + SCAN_MARGIN));
        scan_write(port, clock_b, -(dut.T_SCAN_HIGH_MIN - SCAN_MARGIN));
        scan_write(port, clock_b, -dut.T_SCAN_HIGH_MIN / 2);
        scan_write(port, clock_b, write_time(port) - SCAN_MARGIN);
        scan_write(port, clock_b, write_time(port));
        scan_write(port, clock_b, write_time(port) + SCAN_MARGIN);
      end
    section("writes against scan clocks");
  endtask

  initial begin
    power_up();

    for (int port = 0; port < 2; port++) begin
      checkerboards(port);
      walking_one(port);
    end

    access_timing();
    port_priority();

    // Skip idle checks while pulses run outside their usual window
    check_idle = 0;
    clock_rules();
    read_address_rules();
    read_rule_bounds();
    write_rules(0);
    write_rules(1);
    period_rules();
    check_idle = 1;
    check_word(0, 16'h4d2e, "normal read with idle checks");
    section("pulse and timing rules");

    scan_in();
    scan_out();
    scan_rules();

    $display("%0d checks", checks);
    $display("errors = %0d", errors);
    $finish(0);
  end

endmodule
