// -----------------------------------------------------------------------------
// counted.sv  bench that prints a known tally
// -----------------------------------------------------------------------------

module counted;
  initial begin
    $display("FAIL first");
    $display("failures = %0d", 3);
    $finish(0);
  end
endmodule
