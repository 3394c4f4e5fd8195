// -----------------------------------------------------------------------------
// fatal.sv  bench that prints a tally and stops with an error
// -----------------------------------------------------------------------------

module fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
