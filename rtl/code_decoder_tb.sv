// Code decoder bench

`timescale 1ns / 1ps

module code_decoder_tb;

  logic [5:0] code;
  logic       driven;
  wire  [5:0] s;
  wire  [5:0] sn;
  integer     checks;
  integer     failures;
  integer     k;

  code_decoder dut (
      .CODE(code),
      .S(s),
      .SN(sn)
  );

  // Count unknown outputs
  // Once the inputs are driven, any unknown or floating select is a failure, even between checks.
  // Each vector is tested on its own, because Icarus 13 calls a concatenation of nets unknown.
  function automatic logic unknown_output();
    return $isunknown(s) || $isunknown(sn);
  endfunction

  // A change is judged 1 ps later, because zero-delay assigns settle one after another and an
  // input edge can show a select as unknown for a moment between them.
  always @(s or sn) begin
    #0.001;
    if (driven && unknown_output()) begin
      $display("FAIL unknown output at %0.3f ns: S %b SN %b", $realtime, s, sn);
      failures = failures + 1;
    end
  end

  task automatic check_code(input logic [5:0] value);
    checks = checks + 1;
    if (unknown_output() || s !== value || sn !== ~value) begin
      $display("FAIL code %0d: S %b SN %b, expected S %b SN %b", value, s, sn, value, ~value);
      failures = failures + 1;
    end
  endtask

  initial begin
    checks = 0;
    failures = 0;
    driven = 1'b0;

    // Float the inputs
    // The outputs must show it, or the unknown check below would see nothing.
    code = 6'bz;
    #10;
    checks = checks + 1;
    if (!unknown_output()) begin
      $display("FAIL floating inputs gave known outputs: S %b SN %b", s, sn);
      failures = failures + 1;
    end
    $display("floating inputs: S %b SN %b", s, sn);

    // Reset test
    // The register interface resets the code to 0, and every select must then be known.
    code = 6'd0;
    driven = 1'b1;
    #10;
    check_code(6'd0);
    $display("reset: S %b SN %b", s, sn);

    // Apply every code
    for (k = 0; k < 64; k = k + 1) begin
      code = k[5:0];
      #10;
      check_code(k[5:0]);
    end
    $display("applied all 64 codes");

    $display("SUMMARY checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
