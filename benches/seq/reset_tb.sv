// ----------------------------------------------------------------------------
// reset_tb.sv : unknown sequencer outputs through and after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;
  localparam real PERIOD       = 12.5;
  localparam int  WIDTH        = 28;
  localparam int  RESET_CYCLES = 4;
  localparam int  IDLE_CYCLES  = 32;
  localparam int  RUN_CYCLES   = 200000;
  localparam int  TONE         = 200;

  // Output bit names, in the order of the packed vectors below
  string names [WIDTH] = '{
    "sel_lb", "test_en", "gain_hi", "stim_en", "busy", "done", "pass",
    "step_pass[0]", "step_pass[1]", "step_pass[2]", "step_pass[3]", "step_pass[4]",
    "step_pass[5]", "step_pass[6]",
    "step_code[0]", "step_code[1]", "step_code[2]", "step_code[3]", "step_code[4]",
    "step_code[5]", "step_code[6]", "step_code[7]", "step_code[8]", "step_code[9]",
    "step_code[10]", "step_code[11]", "step_code[12]", "step_code[13]"};

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Two sequencers
  // ---------------------------------------------------------------------------
  // The first has every input driven. The second sees start and adc_code
  // unknown while rst_n is low, and adc_code unknown until its start, as from
  // an ADC that is not yet running.
  logic       start_driven = 1'b0;
  logic       start_loose  = 1'bx;
  logic [9:0] code_driven  = 10'd512;
  logic [9:0] code_loose   = 'x;
  wire  [WIDTH-1:0] out_driven, out_loose;

  fanif_seq driven (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start_driven),
    .adc_code  (code_driven),
    .sel_lb    (out_driven[0]),
    .test_en   (out_driven[1]),
    .gain_hi   (out_driven[2]),
    .stim_en   (out_driven[3]),
    .busy      (out_driven[4]),
    .done      (out_driven[5]),
    .pass      (out_driven[6]),
    .step_pass (out_driven[13:7]),
    .step_code (out_driven[27:14]));

  fanif_seq loose (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start_loose),
    .adc_code  (code_loose),
    .sel_lb    (out_loose[0]),
    .test_en   (out_loose[1]),
    .gain_hi   (out_loose[2]),
    .stim_en   (out_loose[3]),
    .busy      (out_loose[4]),
    .done      (out_loose[5]),
    .pass      (out_loose[6]),
    .step_pass (out_loose[13:7]),
    .step_code (out_loose[27:14]));

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  logic [WIDTH-1:0] unknown = '0;
  int checks = 0;

  task automatic check(input string when);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      if ((out_driven[bit_index] === 1'bx || out_driven[bit_index] === 1'bz) && !unknown[bit_index])
        $display("unknown: %s of the driven sequencer, %s, at %0t ns", names[bit_index], when, $time);
      if ((out_loose[bit_index] === 1'bx || out_loose[bit_index] === 1'bz) && !unknown[bit_index])
        $display("unknown: %s of the loose sequencer, %s, at %0t ns", names[bit_index], when, $time);
      if (out_driven[bit_index] === 1'bx || out_driven[bit_index] === 1'bz ||
          out_loose[bit_index] === 1'bx || out_loose[bit_index] === 1'bz)
        unknown[bit_index] = 1'b1;
    end
    checks++;
  endtask

  // 20 MHz tone, a quarter of the clock
  function automatic logic [9:0] tone(input int cycle);
    case (cycle % 4)
      0, 2:    return 10'd512;
      1:       return 10'(512 + TONE);
      default: return 10'(512 - TONE);
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Inputs change and outputs are checked on the falling edge, half a period
  // away from the sampling edge.
  int cycle = 0;
  int done_cycles = 0;

  initial begin
    repeat (2) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;

    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check("in reset");
    end

    start_loose = 1'b0;
    rst_n = 1'b1;
    repeat (IDLE_CYCLES) begin
      @(negedge clk);
      check("idle after reset");
    end

    code_loose = code_driven;
    @(negedge clk);
    start_driven = 1'b1;
    start_loose  = 1'b1;
    @(negedge clk);
    start_driven = 1'b0;
    start_loose  = 1'b0;

    // Run until both report done, within RUN_CYCLES
    while (cycle < RUN_CYCLES && !(out_driven[5] === 1'b1 && out_loose[5] === 1'b1)) begin
      code_driven = tone(cycle);
      code_loose  = tone(cycle);
      @(negedge clk);
      check("running");
      cycle++;
    end
    done_cycles = cycle;

    repeat (IDLE_CYCLES) begin
      @(negedge clk);
      check("after the sequence");
    end

    if (done_cycles < RUN_CYCLES)
      $display("sequence ended after %0d cycles", done_cycles);
    else
      $display("sequence still running after %0d cycles", RUN_CYCLES);
    $display("checked on %0d falling edges", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
