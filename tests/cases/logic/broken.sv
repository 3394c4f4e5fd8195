// -----------------------------------------------------------------------------
// broken.sv  bench that does not compile
// -----------------------------------------------------------------------------

module broken;
  initial $display("failures = 0")
endmodule
