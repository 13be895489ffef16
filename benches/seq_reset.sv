`timescale 1ns / 1ps

module seq_reset_rig #(
  parameter bit GATES = 1'b0,
  parameter int START = 0
) (
  output int unknowns,
  output int samples,
  output bit done
);

  localparam real PERIOD = 10.0;

  logic clk;
  logic en = 1'bx;
  logic running = 1'b0;
  wire  rfs, init;

  if (GATES) begin : netlist
    hsls_seq_gates dut (.clk(clk), .en(en), .rfs(rfs), .init(init));
  end else begin : rtl
    hsls_seq dut (.clk(clk), .en(en), .rfs(rfs), .init(init));
  end

  always #(PERIOD / 2) if (running) clk = !clk;

  // sampling starts once EN has been low; the settling time covers the cells' unit delays
  localparam real SETTLE = 2.0;
  bit armed = 1'b0;

  initial begin
    unknowns = 0;
    samples = 0;
    wait (en === 1'b0);
    #(SETTLE) armed = 1'b1;
  end

  // $isunknown is not used, because Icarus reports a concatenation of nets as unknown
  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  initial begin
    #0.25;
    forever begin
      if (armed) begin
        samples++;
        if (!known(rfs) || !known(init)) begin
          unknowns++;
          if (unknowns <= 10)
            $display("unknown output in %s start %0d at %0.2f ns: rfs %b init %b",
                     GATES ? "netlist" : "rtl", START, $realtime, rfs, init);
        end
      end
      #0.5;
    end
  end

  integer seed = 7 + START;

  function automatic real offset();
    return 0.3 + ($unsigned($random(seed)) % 9400) / 1000.0;
  endfunction

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    // power-up, every register unknown
    case (START)
      0: begin
        clk = 1'b0;
        #3.7 en = 1'b0;
        #(4 * PERIOD) running = 1'b1;
      end
      1: begin
        clk = 1'bx;
        #1.0 clk = 1'b0;
        running = 1'b1;
        #(3 * PERIOD + 2.3) en = 1'b0;
      end
      default: begin
        clk = 1'b1;
        #6.1 en = 1'b0;
        #(2 * PERIOD) running = 1'b1;
      end
    endcase

    clocks(5);
    #(offset()) en = 1'b1;
    clocks(2 * 64 + 20);

    // glitch on EN shorter than a clock
    #(offset() / 4) en = 1'b0;
    #1.3 en = 1'b1;
    clocks(30);

    // EN low and high again with the clock stopped, low and then high
    running = 1'b0;
    #(3 * PERIOD) en = 1'b0;
    #(2 * PERIOD) en = 1'b1;
    running = 1'b1;
    clocks(12);
    @(negedge clk) running = 1'b0;
    #(2.5 * PERIOD) en = 1'b0;
    #(1.5 * PERIOD) en = 1'b1;
    running = 1'b1;
    clocks(80);

    repeat (40) begin
      #(offset()) en = !en;
      clocks($unsigned($random(seed)) % 20);
    end
    #(offset()) en = 1'b1;
    clocks(70);
    done = 1'b1;
  end

endmodule

module seq_reset;

  localparam int STARTS = 3;

  int unknowns[2 * STARTS];
  int samples[2 * STARTS];
  bit done[2 * STARTS];

  for (genvar start = 0; start < STARTS; start++) begin : rigs
    seq_reset_rig #(.GATES(1'b0), .START(start)) rtl (
      .unknowns(unknowns[start]), .samples(samples[start]), .done(done[start]));
    seq_reset_rig #(.GATES(1'b1), .START(start)) netlist (
      .unknowns(unknowns[STARTS + start]), .samples(samples[STARTS + start]), .done(done[STARTS + start]));
  end

  int total = 0;
  int sampled = 0;

  initial begin
    foreach (done[rig]) wait (done[rig]);
    foreach (samples[rig]) begin
      total += unknowns[rig];
      if (samples[rig] < 1000) begin
        $display("seq_reset: rig %0d took only %0d samples", rig, samples[rig]);
        $fatal(1);
      end
      sampled += samples[rig];
    end
    $display("seq_reset: %0d samples over %0d runs, rtl and netlist", sampled, 2 * STARTS);
    $display("unknowns = %0d", total);
    $finish;
  end

  initial begin
    #1ms;
    $display("seq_reset: time-out");
    $fatal(1);
  end

endmodule
