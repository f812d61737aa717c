// Code decoder

`timescale 1ns / 1ps

module code_decoder (
    input  logic [5:0] CODE,
    output logic [5:0] S,
    output logic [5:0] SN
);

  // Tree level j passes the odd child on S[j] and the even child on SN[j].
  assign S  = CODE;
  assign SN = ~CODE;

endmodule
