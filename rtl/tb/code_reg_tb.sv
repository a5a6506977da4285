// ----------------------------------------------------------------------------
// code_reg_tb.sv  every code through the register into the bank models
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module code_reg_tb;

  // Per-side node totals in fF, from the top cell's parameters.
  parameter real C1_TOTAL_FF = 6398.7;
  parameter real CL_TOTAL_FF = 5518.7;
  parameter real C3_TOTAL_FF = 6398.7;

  localparam real HALF_NS   = 50.0;
  // Outputs are read 10 ns after an edge, so that the same checks hold on
  // the routed netlist, whose cells switch with unit delays.
  localparam real SETTLE_NS = 10.0;
  localparam real TOLERANCE = 1.0e-9;

  logic       sclk  = 1'b0;
  logic       rst_n = 1'bx;
  logic       sdi   = 1'b0;
  logic       load  = 1'b0;
  logic [3:0] code;
  logic [3:0] reset_code;
  real        c1_ff, cl_ff, c3_ff;
  real        c1_last, cl_last, c3_last;
  int         failures = 0;
  int         checks   = 0;

  code_reg dut (
    .sclk  (sclk),
    .rst_n (rst_n),
    .sdi   (sdi),
    .load  (load),
    .code  (code)
  );

  capbank_model #(.TOTAL_FF(C1_TOTAL_FF)) bank1 (.code(code), .cap_ff(c1_ff));
  capbank_model #(.TOTAL_FF(CL_TOTAL_FF)) bank2 (.code(code), .cap_ff(cl_ff));
  capbank_model #(.TOTAL_FF(C3_TOTAL_FF)) bank3 (.code(code), .cap_ff(c3_ff));

  always #(HALF_NS) sclk = ~sclk;

  // ==========================================================================
  // Checks
  // ==========================================================================
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ps: %s", $time, what);
    end
  endtask

  function automatic bit near(input real value, input real target);
    real error;
    real scale;
    error = value - target;
    scale = target;
    if (error < 0.0)
      error = -error;
    if (scale < 0.0)
      scale = -scale;
    return error <= TOLERANCE * scale;
  endfunction

  task automatic check_node(input string node, input real cap_ff, input real total_ff,
                            input real last_ff, input int value, input int previous);
    real expected;
    expected = total_ff * (0.85 + 0.02 * value);
    check(near(cap_ff, expected),
          $sformatf("%s at code %0d: %.4f fF, expected %.4f fF", node, value, cap_ff, expected));
    if (previous >= 0)
      check(near(cap_ff - last_ff, 0.02 * total_ff * (value - previous)),
            $sformatf("%s step from code %0d to %0d: %.4f fF, expected %.4f fF", node,
                      previous, value, cap_ff - last_ff, 0.02 * total_ff * (value - previous)));
  endtask

  task automatic check_banks(input int value, input int previous);
    check_node("node 1", c1_ff, C1_TOTAL_FF, c1_last, value, previous);
    check_node("node 2", cl_ff, CL_TOTAL_FF, cl_last, value, previous);
    check_node("node 3", c3_ff, C3_TOTAL_FF, c3_last, value, previous);
    c1_last = c1_ff;
    cl_last = cl_ff;
    c3_last = c3_ff;
  endtask

  // ==========================================================================
  // Serial load
  // ==========================================================================
  // Inputs change on the falling edge, half a period from the sampling edge.
  task automatic shift_word(input logic [3:0] word, input logic [3:0] held);
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      @(negedge sclk) sdi = word[bit_index];
      @(posedge sclk) #(SETTLE_NS);
      check(code === held, $sformatf("code moved from %b to %b while shifting", held, code));
    end
  endtask

  task automatic load_code(input int value, input int previous);
    logic [3:0] held;
    held = code;
    shift_word(value[3:0], held);

    @(negedge sclk) load = 1'b1;
    @(negedge sclk);
    check(code === value[3:0], $sformatf("code %b after loading %b", code, value[3:0]));
    check_banks(value, previous);

    // a strobe held over a second edge loads the same word again
    @(negedge sclk) load = 1'b0;
    check(code === value[3:0], $sformatf("code %b after a long strobe of %b", code, value[3:0]));
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  initial begin
    int previous;

    if (!$value$plusargs("reset_code=%d", reset_code)) begin
      reset_code = 4'bxxxx;
      check(1'b0, "no +reset_code given");
    end

    #1 rst_n = 1'b0;
    #(2 * HALF_NS) @(negedge sclk) rst_n = 1'b1;
    check(code === reset_code, $sformatf("code %b after reset, expected %b", code, reset_code));
    c1_last = c1_ff;
    cl_last = cl_ff;
    c3_last = c3_ff;
    previous = -1;
    if (!$isunknown(code))
      previous = code;

    // every code upwards, then downwards
    for (int value = 0; value < 16; value++) begin
      load_code(value, previous);
      previous = value;
    end
    for (int value = 14; value >= 0; value--) begin
      load_code(value, previous);
      previous = value;
    end

    $display("RESULT failures=%0d checks=%0d", failures, checks);
    $finish;
  end

  // The sequence needs about 470 clocks; a hang ends with no result line.
  initial begin
    #(2 * HALF_NS * 2000);
    $display("TIMEOUT after 2000 clocks");
    $finish;
  end

endmodule
