// umafold_encoder: output encoder of the umafold 6-bit folding-interpolating ADC.
//
// Inputs come from the comparators' output latches, which change 0.3 to 1.1 ns after CLK
// rising (the comparators evaluate on that edge) and hold until the next decision.
//
//   fine[s]    fine comparator s = 0..15, 1 when ring signal s is positive. The 16 latches
//              form a twisted-ring (Johnson) code over two folds: in an even fold at
//              position p, fine[s] = 1 for s <= p; in an odd fold, fine[s] = 0 for s <= p.
//   coarse[i]  coarse comparator at k = 16(i+1): a thermometer, coarse fold = its ones.
//
// Pipeline (latency 2 cycles from the sampling edge, CLK rising):
//   CLK rising   capture fine and coarse, the decisions of the edge before   (stage 1)
//   CLK rising   one full cycle of logic into dout                           (stage 2)
// A comparator that decides late is captured as either value, which the bubble
// correction treats as a bubble; the word is never encoded before it is registered.
// rst_n is an asynchronous active-low reset of every register; dout reads 0 after it.
//
// Stage-2 logic: 3-input majority bubble correction across the twisted wrap (the
// neighbour below fine[0] is ~fine[15], the one above fine[15] is ~fine[0]); fold
// parity = ~fine[0]; position p = (bits equal to fine[0]) - 1, counted rather than
// decoded so that a bubble left over costs its own weight, not a power of two;
// bit synchronisation of the coarse fold with the fine parity; code = 16 fold + p,
// clamped to 0..63.
`default_nettype none

module umafold_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] fine,
  input  logic [2:0]  coarse,
  output logic [5:0]  dout
);

  // ---- stage 1: capture on CLK rising ---------------------------------------------
  logic [15:0] fine_p;
  logic [2:0]  coarse_p;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_p   <= '0;
      coarse_p <= '0;
    end else begin
      fine_p   <= fine;
      coarse_p <= coarse;
    end
  end

  // ---- stage 2 logic ---------------------------------------------------------------
  // Bubble correction: majority of each bit with its neighbours on the twisted ring.
  logic [17:0] ring;      // ring[s+1] = fine_p[s]; ends are the twisted neighbours
  logic [15:0] fc;        // corrected fine word
  assign ring = {~fine_p[0], fine_p, ~fine_p[15]};
  for (genvar s = 0; s < 16; s++) begin : g_maj
    assign fc[s] = (ring[s] & ring[s+1]) | (ring[s+1] & ring[s+2]) | (ring[s] & ring[s+2]);
  end

  // Fold parity and position within the fold.
  logic       fine_odd;   // 1 in an odd fold
  logic [3:0] pos;        // p = 0..15
  assign fine_odd = ~fc[0];
  logic [15:1] same;      // same[s] = 1 where fc[s] equals fc[0]
  assign same = ~(fc[15:1] ^ {15{fc[0]}});
  assign pos  = 4'($countones(same));

  // Coarse fold = number of ones (a bubbled coarse word still counts its ones).
  logic [1:0] cfold;
  assign cfold = 2'(coarse_p[0]) + 2'(coarse_p[1]) + 2'(coarse_p[2]);

  // Bit synchronisation: the coarse comparators are trusted to +-8 LSB only. If the
  // coarse fold's parity disagrees with the fine parity, the true fold is the one
  // above when p is in the fold's lower half, else the one below.
  logic       disagree, go_up, go_down;
  logic [5:0] code;
  assign disagree = cfold[0] ^ fine_odd;
  assign go_up    = disagree & ~pos[3];
  assign go_down  = disagree &  pos[3];
  always_comb begin
    if (go_down && cfold == 2'd0)      code = 6'd0;    // fold -1: below the range
    else if (go_up && cfold == 2'd3)   code = 6'd63;   // fold 4: above the range
    else if (go_up)                    code = {cfold + 2'd1, pos};
    else if (go_down)                  code = {cfold - 2'd1, pos};
    else                               code = {cfold, pos};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout <= '0;
    else        dout <= code;
  end

endmodule

`default_nettype wire
