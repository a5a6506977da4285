// ----------------------------------------------------------------------------
// code_reg_reset_tb.sv  reset value and unknown outputs of the register
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module code_reg_reset_tb;

  localparam real HALF_NS   = 50.0;
  // Outputs are read 10 ns after an edge, so that the same checks hold on
  // the routed netlist, whose cells switch with unit delays.
  localparam real SETTLE_NS = 10.0;

  logic       sclk  = 1'b0;
  logic       rst_n = 1'bx;
  logic       sdi   = 1'bx;
  logic       load  = 1'bx;
  logic       run   = 1'b0;
  logic       armed = 1'b0;
  logic [3:0] code;
  logic [3:0] reset_code;
  int         failures = 0;
  int         checks   = 0;

  code_reg dut (
    .sclk  (sclk),
    .rst_n (rst_n),
    .sdi   (sdi),
    .load  (load),
    .code  (code)
  );

  always #(HALF_NS) if (run) sclk = ~sclk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ps: %s", $time, what);
    end
  endtask

  task automatic check_reset(input string when);
    check(!$isunknown(code), $sformatf("code %b unknown %s", code, when));
    check(code === reset_code, $sformatf("code %b %s, expected %b", code, when, reset_code));
  endtask

  // ==========================================================================
  // Unknown monitor
  // ==========================================================================
  // Once reset has been asserted, an unknown bit on any output at any time
  // counts, not only at the sampled points below.
  always @(code) begin
    if (armed) begin
      checks++;
      if ($isunknown(code)) begin
        failures++;
        $display("FAIL %0t ps: code %b unknown", $time, code);
      end
    end
  end

  always @(negedge sclk) begin
    if (armed) begin
      checks++;
      if ($isunknown(code)) begin
        failures++;
        $display("FAIL %0t ps: code %b unknown at a falling edge", $time, code);
      end
    end
  end

  // ==========================================================================
  // Sequence
  // ==========================================================================
  initial begin
    if (!$value$plusargs("reset_code=%d", reset_code)) begin
      reset_code = 4'bxxxx;
      check(1'b0, "no +reset_code given");
    end

    // power-up with every input unknown and no clock
    #5 rst_n = 1'b0;
    #(SETTLE_NS) armed = 1'b1;
    check_reset("after reset with no clock");

    // clock running under reset, data and strobe still unknown
    run = 1'b1;
    repeat (4) begin
      @(posedge sclk) #(SETTLE_NS);
      check_reset("under reset with unknown inputs");
    end

    // Release with the strobe held, so the first edge loads the cleared shift
    // register without shifting.
    @(negedge sclk) begin
      sdi  = 1'b1;
      load = 1'b1;
    end
    #(HALF_NS / 2) rst_n = 1'b1;
    #(SETTLE_NS) check_reset("after release");
    @(posedge sclk) #(SETTLE_NS);
    check(code === 4'b0000, $sformatf("code %b after a strobe straight after reset, expected 0000", code));

    // release with the strobe low keeps the reset code
    @(negedge sclk) rst_n = 1'b0;
    #(SETTLE_NS) check_reset("after a second reset");
    @(negedge sclk) begin
      load = 1'b0;
      sdi  = 1'b0;
    end
    #(HALF_NS / 2) rst_n = 1'b1;
    repeat (4) begin
      @(posedge sclk) #(SETTLE_NS);
      check_reset("after release with the strobe low");
    end

    // load the complement of the reset code, then reset between edges
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      @(negedge sclk) sdi = ~reset_code[bit_index];
    end
    @(negedge sclk) load = 1'b1;
    @(negedge sclk) load = 1'b0;
    check(code === ~reset_code, $sformatf("code %b after loading %b", code, ~reset_code));
    @(posedge sclk) #(HALF_NS / 2) rst_n = 1'b0;
    #(SETTLE_NS) check_reset("after an asynchronous reset between edges");

    // strobe and data active under reset change nothing
    load = 1'b1;
    sdi  = 1'b1;
    repeat (3) begin
      @(posedge sclk) #(SETTLE_NS);
      check_reset("with the strobe asserted under reset");
    end

    $display("RESULT failures=%0d checks=%0d", failures, checks);
    $finish;
  end

  initial begin
    #(2 * HALF_NS * 200);
    $display("TIMEOUT after 200 clocks");
    $finish;
  end

endmodule
