// sequencer_reset_tb: yelta_sequencer (RTL or gate netlist) from power-up through EN's edges at
// every phase of CLK, failing on any unknown output
`timescale 1ns/1ps

// Three instances power up at once, each with EN unknown for its first 1 ns and then low:
//   run:  CLK running at 1 MHz; EN then rises and falls at 32 offsets into the CLK period (both
//         edges, 1 ps either side of them, and fixed-seed random ones), and pulses for 50 ps in
//         either half of CLK and drops for 50 ps while PH is high;
//   high: CLK stopped high; EN rises while it is stopped, then CLK starts;
//   low:  CLK stopped low; EN rises while it is stopped, then CLK starts.
// From 1 ns on, every output is sampled every 5 ns and 1 ps after any input or output moves: an x
// or z is an unknown. After each EN rise the rising CLK edges strictly after it are counted until
// PH rises: 34 when EN rose in CLK's low half, and 33 or 34 where the release may take the edge
// that EN's own rise makes through the clock gate, so 33 or 34 is a pass and anything else a miss;
// PH and PHASE not both 0 1 ps after EN falls is a miss too.
// Prints: reset_samples, reset_unknowns, reset_cases, reset_misses, then "sequencer_reset_tb: done".
module sequencer_reset_tb;
  localparam real T = 1000.0;

  logic clk_run = 1'b0, clk_high = 1'b1, clk_low = 1'b0;
  logic en_run, en_high, en_low;
  wire ph_run, phase_run, ph_high, phase_high, ph_low, phase_low;

  yelta_sequencer u_run  (.CLK(clk_run),  .EN(en_run),  .PH(ph_run),  .PHASE(phase_run));
  yelta_sequencer u_high (.CLK(clk_high), .EN(en_high), .PH(ph_high), .PHASE(phase_high));
  yelta_sequencer u_low  (.CLK(clk_low),  .EN(en_low),  .PH(ph_low),  .PHASE(phase_low));

  integer samples = 0, unknowns = 0, cases = 0, misses = 0;
  logic watching = 1'b0;
  logic run_done = 1'b0;

  task automatic sample(input string why);
    logic [5:0] outputs;
    outputs = {ph_run, phase_run, ph_high, phase_high, ph_low, phase_low};
    samples = samples + 1;
    if ($isunknown(outputs)) begin
      unknowns = unknowns + 1;
      if (unknowns <= 10)
        $display("sequencer_reset_tb: unknown output at %0t ps (%s): run %b%b, high %b%b, low %b%b", $time, why,
                 ph_run, phase_run, ph_high, phase_high, ph_low, phase_low);
    end
  endtask

  initial begin
    #1.001 watching = 1'b1;
    forever begin
      sample("grid");
      #5;
    end
  end

  always @(clk_run or en_run or clk_high or en_high or clk_low or en_low or
           ph_run or phase_run or ph_high or phase_high or ph_low or phase_low)
    if (watching) #0.001 sample("after a change");

  // rising CLK edges strictly after EN's last rise, for each instance
  realtime rise_run = 0, rise_high = 0, rise_low = 0;
  integer n_run = 0, n_high = 0, n_low = 0;
  always @(posedge clk_run)  if (en_run === 1'b1 && $realtime > rise_run) n_run = n_run + 1;
  always @(posedge clk_high) if (en_high === 1'b1 && $realtime > rise_high) n_high = n_high + 1;
  always @(posedge clk_low)  if (en_low === 1'b1 && $realtime > rise_low) n_low = n_low + 1;

  task automatic judge_first_edge(input integer n, input string which);
    cases = cases + 1;
    if (n != 33 && n != 34) begin
      misses = misses + 1;
      if (misses <= 10)
        $display("sequencer_reset_tb: %s: PH rose %0d rising edges after EN rose, not 33 or 34", which, n);
    end
  endtask

  task automatic judge_reset(input logic ph, input logic phase, input string which);
    if (ph !== 1'b0 || phase !== 1'b0) begin
      misses = misses + 1;
      if (misses <= 10)
        $display("sequencer_reset_tb: %s: PH %b, PHASE %b 1 ps after EN fell", which, ph, phase);
    end
  endtask

  // the running clock
  initial forever #(T / 2) clk_run = ~clk_run;

  real offsets[0:31];
  integer seed = 20261226;

  initial begin : run
    integer k, waited;
    realtime start;
    offsets[0] = 0.0;       offsets[1] = 0.001;     offsets[2] = 999.999;   offsets[3] = 500.0;
    offsets[4] = 499.999;   offsets[5] = 500.001;   offsets[6] = 1.0;       offsets[7] = 250.0;
    offsets[8] = 750.0;     offsets[9] = 999.0;     offsets[10] = 501.0;    offsets[11] = 499.0;
    for (k = 12; k < 32; k = k + 1) offsets[k] = ($unsigned($random(seed)) % 1000000) / 1000.0;
    #1 en_run = 1'b0;
    repeat (5) @(posedge clk_run);
    for (k = 0; k < 32; k = k + 1) begin
      // EN rises offsets[k] after a rising edge
      @(posedge clk_run);
      #(offsets[k]);
      en_run = 1'b1;
      rise_run = $realtime;
      n_run = 0;
      waited = 0;
      while (ph_run !== 1'b1 && waited < 40) begin
        @(posedge clk_run);
        #1;
        waited = waited + 1;
      end
      judge_first_edge(n_run, $sformatf("run, EN rising %.3f ns after a rising edge", offsets[k]));
      // EN falls at the offset of the next case, PH being 1
      repeat (3) @(posedge clk_run);
      #(offsets[(k + 1) % 32]);
      en_run = 1'b0;
      #0.001 judge_reset(ph_run, phase_run, $sformatf("run, EN falling %.3f ns after a rising edge",
                                                         offsets[(k + 1) % 32]));
      repeat (3) @(posedge clk_run);
    end
    // 50 ps pulses of EN in CLK's high half and in its low half
    @(posedge clk_run); #100 en_run = 1'b1; #0.05 en_run = 1'b0;
    repeat (3) @(posedge clk_run);
    @(negedge clk_run); #100 en_run = 1'b1; #0.05 en_run = 1'b0;
    repeat (3) @(posedge clk_run);
    // a 50 ps drop of EN while PH is high resets it
    en_run = 1'b1;
    rise_run = $realtime;
    n_run = 0;
    start = $realtime;
    wait (ph_run === 1'b1 || $realtime > start + 50 * T);
    judge_first_edge(n_run, "run, before the 50 ps drop");
    #(T / 3) en_run = 1'b0;
    #0.05 en_run = 1'b1;
    #0.001 judge_reset(ph_run, phase_run, "run, 50 ps after EN dropped for 50 ps");
    repeat (40) @(posedge clk_run);
    run_done = 1'b1;
  end

  initial begin : high
    integer waited;
    #1 en_high = 1'b0;
    #4999 en_high = 1'b1;
    rise_high = $realtime;
    n_high = 0;
    #5000;
    waited = 0;
    while (ph_high !== 1'b1 && waited < 80) begin
      #(T / 2) clk_high = ~clk_high;
      waited = waited + 1;
    end
    judge_first_edge(n_high, "high, EN rising while CLK is stopped high");
    #(T / 4) en_high = 1'b0;
    #0.001 judge_reset(ph_high, phase_high, "high, EN falling");
  end

  initial begin : low
    integer waited;
    #1 en_low = 1'b0;
    #4999 en_low = 1'b1;
    rise_low = $realtime;
    n_low = 0;
    #5000;
    waited = 0;
    while (ph_low !== 1'b1 && waited < 80) begin
      #(T / 2) clk_low = ~clk_low;
      waited = waited + 1;
    end
    judge_first_edge(n_low, "low, EN rising while CLK is stopped low");
    #(T / 4) en_low = 1'b0;
    #0.001 judge_reset(ph_low, phase_low, "low, EN falling");
  end

  initial begin
    wait (run_done === 1'b1);
    #(10 * T);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_cases = %0d", cases);
    $display("reset_misses = %0d", misses);
    $display("sequencer_reset_tb: done");
    $finish;
  end
endmodule
