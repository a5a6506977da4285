// ----------------------------------------------------------------------------
// capbank_model.sv  behavioural capacitor bank of one ladder node
// ----------------------------------------------------------------------------

// Per-side capacitance of a node in fF. Code 0 gives 0.85 of the node total
// and each LSB adds 2% of it, so code 7.5 would give the total itself. An
// unknown bit gives -1, which no check accepts.
module capbank_model #(
  parameter real TOTAL_FF = 6398.7
) (
  input  logic [3:0] code,
  output real        cap_ff
);

  localparam real STEP_FF = 0.02 * TOTAL_FF;

  always @* begin
    if ($isunknown(code))
      cap_ff = -1.0;
    else
      cap_ff = 0.85 * TOTAL_FF
             + (code[0] ? 1.0 * STEP_FF : 0.0)
             + (code[1] ? 2.0 * STEP_FF : 0.0)
             + (code[2] ? 4.0 * STEP_FF : 0.0)
             + (code[3] ? 8.0 * STEP_FF : 0.0);
  end

endmodule
