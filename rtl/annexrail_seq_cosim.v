// Bit order, msb first as listed on the d_cosim instance: in = {clk, rst_n, sleep, wake_cycles[3:0]}, out = {ea_en, pass_en, preset, thin_en, ready}

module annexrail_seq_cosim (
    input  wire [6:0] in,
    output wire [4:0] out
);

  annexrail_seq sequencer (
      .clk        (in[6]),
      .rst_n      (in[5]),
      .sleep      (in[4]),
      .wake_cycles(in[3:0]),
      .ea_en      (out[4]),
      .pass_en    (out[3]),
      .preset     (out[2]),
      .thin_en    (out[1]),
      .ready      (out[0])
  );

endmodule
