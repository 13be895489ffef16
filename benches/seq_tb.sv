`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 10.0;
  localparam int REFRESH = 64;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic running = 1'b0;
  wire  rfs, init;

  hsls_seq dut (.clk(clk), .en(en), .rfs(rfs), .init(init));

  // clock, stopped low
  always #(PERIOD / 2) if (running || clk) clk = !clk;

  // reference model: every output follows from the rising edges seen since EN last rose
  int edges = 0;

  always @(posedge clk or negedge en)
    if (en !== 1'b1) edges <= 0;
    else edges <= edges + 1;

  // edges 1 and 2 fill the synchroniser, INIT is high after edges 3 and 4, RFS after 4, 7, 71, 135 and on
  function automatic logic expected_init(int count);
    return count == 3 || count == 4;
  endfunction

  function automatic logic expected_rfs(int count);
    return count == 4 || count >= 7 && (count - 7) % REFRESH == 0;
  endfunction

  // comparison
  int checks = 0;
  int failures = 0;
  int strobes = 0;
  bit sampling = 1'b0;
  string current = "power-up";

  task automatic compare(string when);
    logic want_rfs, want_init;
    want_rfs = en === 1'b1 && expected_rfs(edges);
    want_init = en === 1'b1 && expected_init(edges);
    checks++;
    if (rfs !== want_rfs || init !== want_init) begin
      failures++;
      if (failures <= 20)
        $display("mismatch in %s at %0.3f ns (%s): rfs %b init %b, model rfs %b init %b, edge %0d",
                 current, $realtime, when, rfs, init, want_rfs, want_init, edges);
    end
  endtask

  // quarter-period samples, 1.25 ns off every clock edge, keep running while the clock is stopped
  initial begin
    #1.25;
    forever begin
      if (sampling) compare("sample");
      #(PERIOD / 4);
    end
  end

  always @(posedge rfs) strobes++;

  // the asynchronous reset must act without a clock
  always @(en) if (sampling) #0.2 compare("after EN");

  // EN moves
  integer seed = 20511;

  // an EN edge is placed a drawn time after a rising clock edge and at least 0.3 ns from the next,
  // because a real synchroniser could resolve a rise closer to the clock either way
  function automatic real offset();
    return 0.3 + ($unsigned($random(seed)) % 9400) / 1000.0;
  endfunction

  // the bench stops if it ever breaks that rule or moves EN on a rising clock edge
  realtime en_moved = -1.0;
  realtime en_rose = -1.0;
  realtime clocked = -1.0;

  always @(en) begin
    if ($realtime == clocked) $fatal(1, "seq_tb: EN moved on a rising clock edge at %0.3f ns", $realtime);
    en_moved = $realtime;
    if (en === 1'b1) en_rose = $realtime;
  end

  always @(posedge clk) begin
    if ($realtime == en_moved || en_rose >= 0.0 && $realtime - en_rose < 0.3)
      $fatal(1, "seq_tb: EN rose %0.3f ns ahead of a rising clock edge", $realtime - en_rose);
    clocked = $realtime;
  end

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic set_en(logic value, real delay);
    #(delay) en = value;
  endtask

  task automatic begin_case(string name);
    current = name;
    $display("case %s from %0.1f ns", name, $realtime);
  endtask

  task automatic expect_strobes(int want, int start, string what);
    checks++;
    if (strobes - start != want) begin
      failures++;
      $display("mismatch in %s: %0d strobes %s, model %0d", current, strobes - start, what, want);
    end
  endtask

  int mark;

  initial begin
    // power-up, EN driven low a little after the start
    #3.7 en = 1'b0;
    sampling = 1'b1;
    #20 running = 1'b1;

    begin_case("reset on enable");
    clocks(6);
    set_en(1'b1, 3.1);
    mark = strobes;
    clocks(2);
    expect_strobes(0, mark, "while EN passes the synchroniser");

    begin_case("first and second strobe");
    clocks(6);
    expect_strobes(2, mark, "in the first eight clocks");

    begin_case("refresh every 64 clocks");
    mark = strobes;
    clocks(5 * REFRESH);
    expect_strobes(5, mark, "in five refresh periods");

    begin_case("EN falling mid-count");
    clocks(23);
    set_en(1'b0, offset());
    clocks(3);
    set_en(1'b1, offset());
    clocks(2 * REFRESH + 29);
    set_en(1'b0, 6.4);
    set_en(1'b1, 2.1);
    clocks(REFRESH + 10);

    begin_case("EN toggled in the start-up window");
    for (int stage = 0; stage <= 8; stage++) begin
      set_en(1'b0, offset());
      clocks(2);
      // high for as many rising edges as the stage, none at stage 0
      set_en(1'b1, 2.7);
      clocks(stage);
      set_en(1'b0, 6.1);
      clocks(1);
      set_en(1'b1, offset());
      clocks(stage + 1);
      // low for less than a clock
      set_en(1'b0, offset() / 4);
      set_en(1'b1, 1.5);
      clocks(12);
    end

    begin_case("stopped clock");
    set_en(1'b0, offset());
    clocks(2);
    set_en(1'b1, offset());
    clocks(7 + 30);
    running = 1'b0;
    #(57 * PERIOD + 3.3);
    running = 1'b1;
    clocks(REFRESH + 5);
    wait (rfs === 1'b1);
    running = 1'b0;
    #(12 * PERIOD + 0.9);
    running = 1'b1;
    clocks(2 * REFRESH);

    begin_case("EN falling with the clock stopped");
    clocks(40);
    running = 1'b0;
    #(3 * PERIOD);
    set_en(1'b0, 4.4);
    #(2 * PERIOD);
    set_en(1'b1, 7.2);
    #(2 * PERIOD);
    running = 1'b1;
    clocks(REFRESH + 10);

    begin_case("random EN");
    repeat (150) begin
      set_en(!en, offset());
      clocks(1 + $unsigned($random(seed)) % 12);
      if ($unsigned($random(seed)) % 5 == 0) clocks(REFRESH + 8);
    end
    set_en(1'b1, offset());
    clocks(2 * REFRESH);

    sampling = 1'b0;
    if (checks < 10000) begin
      $display("seq_tb: only %0d checks ran, fewer than the cases need", checks);
      $fatal(1);
    end
    $display("seq_tb: %0d checks, %0d strobes", checks, strobes);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("seq_tb: time-out");
    $fatal(1);
  end

endmodule
