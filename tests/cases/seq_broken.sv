// =============================================================================
// seq_broken.sv  sequencer that does not compile
// =============================================================================

module sawram_seq (input logic clk
endmodule
