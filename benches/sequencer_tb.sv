// sequencer_tb: yelta_sequencer (RTL or gate netlist) against a reference model, cycle by cycle
`timescale 1ns/1ps

// The model counts the rising CLK edges n since EN rose: the synchroniser holds the counter in
// reset for the first two, and from then on the phase toggles every 32 edges, so
//   PH = PHASE = floor((n - 2) / 32) mod 2 for n >= 2, and 0 for n < 2 or while EN is low.
// EN moves here only while CLK is low, or falls while CLK is high; where EN rises in CLK's high
// half the first counted edge is the synchroniser's to decide, and sequencer_reset_tb takes it.
// Each CLK cycle is judged twice, a quarter period after the rising edge and a quarter period
// before the next one, on both outputs; an unknown (x or z) output is a failure.
// Prints: checked_cycles, logic_failures, ph_edges (PH edges seen), then "sequencer_tb: done".
module sequencer_tb;
  // at power-up EN is unknown for 1 ns, then low (the decoded enable of a part powering up off)
  logic CLK = 1'b0;
  logic EN;
  wire PH, PHASE;

  yelta_sequencer dut (.CLK(CLK), .EN(EN), .PH(PH), .PHASE(PHASE));

  integer edges = 0;          // rising CLK edges since EN rose
  integer checked_cycles = 0;
  integer failures = 0;
  integer ph_edges = 0;
  integer expected_edges = 0; // PH edges the model makes

  function automatic logic model_phase(input integer n, input logic enabled);
    if (!enabled || n < 2) return 1'b0;
    return ((n - 2) / 32) % 2;
  endfunction

  logic model_last = 1'b0;

  // the model's phase after the bench moved edges or EN, counting its edges
  task automatic follow_model();
    logic now;
    now = model_phase(edges, EN);
    if (now !== model_last) expected_edges = expected_edges + 1;
    model_last = now;
  endtask

  task automatic check(input string where);
    logic want;
    want = model_phase(edges, EN);
    if (PH !== want || PHASE !== want) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("sequencer_tb: failure at %0t ps (%s): n %0d, EN %b, PH %b, PHASE %b, model %b",
                 $realtime, where, edges, EN, PH, PHASE, want);
    end
  endtask

  // one CLK cycle of period T: rising edge, judged at T/4 and 3T/4
  task automatic cycle(input real T);
    CLK = 1'b1;
    if (EN) edges = edges + 1;
    follow_model();
    #(T / 4) check("after the rising edge");
    #(T / 4) CLK = 1'b0;
    #(T / 4) check("before the next rising edge");
    #(T / 4);
    checked_cycles = checked_cycles + 1;
  endtask

  task automatic cycles(input integer count, input real T);
    repeat (count) cycle(T);
  endtask

  // EN rises or falls while CLK is low
  task automatic set_en(input logic value);
    EN = value;
    edges = 0;
    follow_model();
    #1 check("after EN moved");
  endtask

  // a cycle in which EN falls a quarter into CLK's high half: PH returns to 0 at once
  task automatic cycle_en_falls(input real T);
    CLK = 1'b1;
    if (EN) edges = edges + 1;
    #(T / 8) EN = 1'b0;
    edges = 0;
    follow_model();
    #(T / 8) check("after EN fell in CLK's high half");
    #(T / 4) CLK = 1'b0;
    #(T / 4) check("before the next rising edge");
    #(T / 4);
    checked_cycles = checked_cycles + 1;
  endtask

  // CLK stopped at a level for a while, with EN high: the phase holds
  task automatic clk_stops(input logic level, input real hold, input real T);
    if (level) begin
      CLK = 1'b1;
      if (EN) edges = edges + 1;
      follow_model();
    end
    repeat (10) #(hold / 10) check(level ? "CLK stopped high" : "CLK stopped low");
    CLK = 1'b0;
    #(T / 2) check("after CLK stopped");
    checked_cycles = checked_cycles + 1;
  endtask

  // PH's edges between known levels, glitches of zero width included
  logic ph_last = 1'b0;
  always @(PH) begin
    if ((PH === 1'b1 && ph_last === 1'b0) || (PH === 1'b0 && ph_last === 1'b1)) ph_edges = ph_edges + 1;
    ph_last = PH;
  end

  initial begin
    // power-up in reset with CLK running at 1 MHz
    #1 EN = 1'b0;
    cycles(20, 1000.0);
    // EN high for too few edges to release the counter, and for fewer than the first toggle
    set_en(1); cycles(1, 1000.0); set_en(0); cycles(3, 1000.0);
    set_en(1); cycles(2, 1000.0); set_en(0); cycles(3, 1000.0);
    set_en(1); cycles(33, 1000.0); set_en(0); cycles(3, 1000.0);
    // the first toggle, on the 34th edge, and EN falling just after it
    set_en(1); cycles(34, 1000.0); set_en(0); cycles(3, 1000.0);
    set_en(1); cycles(35, 1000.0); cycle_en_falls(1000.0); cycles(3, 1000.0);
    // a long run across CLK's range, with CLK stopped high and low in either phase
    set_en(1);
    cycles(150, 1000.0);
    cycles(150, 500.0);
    clk_stops(1'b1, 20000.0, 1000.0);
    cycles(40, 4000.0);
    clk_stops(1'b0, 20000.0, 1000.0);
    cycles(200, 1000.0);
    clk_stops(1'b1, 5000.0, 500.0);
    cycles(100, 500.0);
    // EN falling in CLK's high half while PH is 1, then a fresh start at 2 MHz
    while (model_phase(edges, EN) != 1'b1) cycle(1000.0);
    cycles(5, 1000.0);
    cycle_en_falls(1000.0);
    cycles(10, 500.0);
    set_en(1); cycles(300, 500.0);
    set_en(0); cycles(5, 500.0);
    set_en(1); cycles(130, 4000.0);
    set_en(0); cycles(10, 1000.0);

    if (ph_edges != expected_edges) begin
      failures = failures + 1;
      $display("sequencer_tb: failure: %0d PH edges seen, the model makes %0d", ph_edges, expected_edges);
    end
    $display("checked_cycles = %0d", checked_cycles);
    $display("logic_failures = %0d", failures);
    $display("ph_edges = %0d", ph_edges);
    $display("sequencer_tb: done");
    $finish;
  end
endmodule
