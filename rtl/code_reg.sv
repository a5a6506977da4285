// ----------------------------------------------------------------------------
// code_reg.sv  capacitor code register with serial load
// ----------------------------------------------------------------------------

// The reset value is the code that the code search chose at tt, which
// benches/code.sp holds. The logic bench compares the two.
module code_reg #(
  parameter logic [3:0] RESET_CODE = 4'd9
) (
  input  logic       sclk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       load,
  output logic [3:0] code
);

  logic [3:0] shift;

  // serial word, MSB first
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      shift <= 4'b0000;
    else if (!load)
      shift <= {shift[2:0], sdi};
  end

  // code to the banks
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      code <= RESET_CODE;
    else if (load)
      code <= shift;
  end

endmodule
