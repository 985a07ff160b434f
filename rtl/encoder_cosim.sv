// umafold_encoder_cosim: thin wrapper of umafold_encoder for ngspice's d_cosim (Icarus,
// simulation="ivlng"). d_cosim connects one input and one output vector, and its
// instance lists the nodes from the vector's MSB down, so the bits are packed here such
// that the SPICE instance reads in natural order:
//
//   inputs  [CLK RST_N FINE0 .. FINE15 COARSE0 COARSE1 COARSE2]   -> din[20] .. din[0]
//   outputs [DOUT0 .. DOUT5]                                       <- dq[5] .. dq[0]
//
// Build: iverilog -g2012 -s umafold_encoder_cosim -o build/encoder/encoder_cosim.vvp \
//          rtl/encoder_cosim.sv rtl/encoder.sv          (flow/build_encoder.sh does it)
`timescale 1ps/1ps
`default_nettype none

module umafold_encoder_cosim (
  input  logic [20:0] din,
  output logic [5:0]  dq
);
  logic [15:0] fine;
  logic [2:0]  coarse;
  logic [5:0]  dout;

  for (genvar s = 0; s < 16; s++) begin : g_fine
    assign fine[s] = din[18 - s];
  end
  for (genvar i = 0; i < 3; i++) begin : g_coarse
    assign coarse[i] = din[2 - i];
  end
  for (genvar i = 0; i < 6; i++) begin : g_dout
    assign dq[5 - i] = dout[i];
  end

  umafold_encoder u_enc (
    .clk   (din[20]),
    .rst_n (din[19]),
    .fine  (fine),
    .coarse(coarse),
    .dout  (dout)
  );
endmodule

`default_nettype wire
