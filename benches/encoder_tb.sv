// ------------------------------------------------------------------------------------------
// encoder_tb.sv: self-checking bench of the encoder around the model
// ------------------------------------------------------------------------------------------
// umafold_model (static: each fine bit is the sign of its fold signal at the sampled input)
// drives umafold_encoder (rtl/encoder.sv); every output code is checked against the model's
// own `ideal` code of the same sample, two cycles later (the encoder's latency).
//
//   vvp encoder_tb.vvp +model_params=FILE +model_static +model_noise=0 +model_seed=1 +model_draw=0
//
// Stimulus, vd updated every 125 ps (the model reads it every 625 ps), clock 200 MHz:
//   reset     power-up: rst_n and the encoder's inputs X, then reset with the clock running
//   ramp      -264 to +264 mV at 1 mV a sample: every code about 8 times, both ends clamped
//   sine      512 samples, 29 cycles, 252 mV amplitude; mid-run, the inputs go X and a 1 ns
//             reset pulse between clock edges clears every stage, then the sine resumes
// Bubbles: on every third sample the bench flips one fine bit of the model's word, two below
// or three above its thermometer edge on the twisted ring (alternately): the nearest bits whose
// single flip the 3-input majority must undo, so the ideal code is still expected.
// Reset: dout must read 0 from 200 ps after rst_n falls, with no clock edge and unknown inputs,
// and 0 until the first sample captured after release has crossed the pipeline. The power-up
// reset spans three rising edges with the clock running and the inputs X. Every dout bit that
// is X or Z at any check after the first reset counts in unknown_outputs.
// The bench also fails itself (failures) if its own coverage falls short: every code 3 times on
// the ramp, all 64 codes, at least 100 bubbles and 100 checks that pin the latency.
// Prints "name = number" lines, failures one a line (at most 20), and DONE at the end.
`timescale 1ps/1ps
`default_nettype none

module encoder_tb;

  // ---- set-up -------------------------------------------------------------------------------
  localparam int  T        = 5000;         // clock period, ps
  localparam int  DV       = 125;          // vd update step, ps
  localparam real RAMP_LO  = -0.264;       // V, one LSB (8 mV) below the full scale
  localparam real RAMP_DV  = 0.001;        // V a sample: 8 samples a code
  localparam int  NRAMP    = 529;          // samples: -264 to +264 mV
  localparam int  NSINE    = 512;
  localparam int  NCYC     = 29;           // sine cycles in NSINE samples (coherent, prime)
  localparam real AMP      = 0.252;        // V
  localparam int  SINE_RST = 256;          // sine sample after which the mid-run reset comes
  localparam int  MAXPRINT = 20;
  localparam real PI       = 3.141592653589793;

  logic        clk = 1'b0;
  logic        rst_n;                      // X at power-up
  real         vd = RAMP_LO;
  logic [15:0] fine_m;                     // the model's words
  logic [2:0]  coarse_m;
  logic [5:0]  ideal;
  logic [15:0] fine_d;                     // the words at the encoder's inputs
  logic [2:0]  coarse_d;
  logic [5:0]  dout;

  umafold_model   model (.clk(clk), .vd(vd), .fine(fine_m), .coarse(coarse_m), .ideal(ideal));
  umafold_encoder dut   (.clk(clk), .rst_n(rst_n), .fine(fine_d), .coarse(coarse_d), .dout(dout));

  always #(T/2) clk = ~clk;

  // ---- bubbles ------------------------------------------------------------------------------
  // Position of a clean twisted-ring word: even fold (fine[0] = 1) ones at 0..p, odd fold zeros
  // at 0..p. Returns -1 for a word that is not clean, which gets no bubble.
  function automatic int edge_of(input logic [15:0] w);
    int n;
    logic [15:0] clean;
    n = 0;
    for (int s = 0; s < 16; s++) n += (w[s] == w[0]);
    clean = (16'hffff >> (16 - n));        // ones at 0..n-1
    if (!w[0]) clean = ~clean;
    return (w === clean) ? n - 1 : -1;
  endfunction

  int  side = 0;                           // 0: no bubble, -2 or +3: offset from the edge
  int  bub_bit;                            // flipped bit, -1 for none
  bit  inputs_x = 1'b1;                    // drive X into the encoder
  int  bubbles = 0, bubble_skipped = 0;
  bit  in_ramp = 1'b0;                     // vd is on the ramp

  always @(fine_m or coarse_m or side or inputs_x) begin
    int p;
    bub_bit = -1;
    if (inputs_x) begin
      fine_d   = 'x;
      coarse_d = 'x;
    end else begin
      p = edge_of(fine_m);
      if (side != 0 && p >= 0) bub_bit = (p + side + 16) % 16;
      fine_d   = fine_m ^ ((bub_bit >= 0) ? (16'b1 << bub_bit) : 16'b0);
      coarse_d = coarse_m;
    end
  end

  // ---- expected codes: a pipe written at each capture (CLK rising) ----------------------------
  // e_*[0] is the word captured last, the sample of the edge before, and e_*[1] the one that
  // dout holds after that capture's next edge. A word captured with rst_n low, or in the pipe
  // when rst_n falls, is expected as 0.
  logic [5:0]  e_code [0:2];
  real         e_vd   [0:2];
  logic [15:0] e_fine [0:2];
  logic [2:0]  e_crs  [0:2];
  int          e_bub  [0:2];
  bit          e_rst  [0:2];
  bit          e_ramp [0:2];                // a sample of the ramp
  real         vd_at_edge;

  task automatic clear_pipe();
    for (int i = 0; i < 3; i++) begin
      e_code[i] = 6'd0; e_vd[i] = 0.0; e_fine[i] = 'x; e_crs[i] = 'x; e_bub[i] = -1;
      e_rst[i] = 1'b1; e_ramp[i] = 1'b0;
    end
  endtask

  initial clear_pipe();

  // the model samples vd on each rising edge and gives its word 0.5 ns later, so the word
  // captured on an edge is the sample of the edge before
  always @(posedge clk) begin
    for (int i = 2; i > 0; i--) begin
      e_code[i] = e_code[i-1]; e_vd[i] = e_vd[i-1]; e_fine[i] = e_fine[i-1];
      e_crs[i] = e_crs[i-1]; e_bub[i] = e_bub[i-1]; e_rst[i] = e_rst[i-1];
      e_ramp[i] = e_ramp[i-1];
    end
    e_rst[0]  = (rst_n !== 1'b1);
    e_code[0] = e_rst[0] ? 6'd0 : ideal;
    e_vd[0]   = vd_at_edge;
    vd_at_edge = vd;
    e_fine[0] = fine_d;
    e_crs[0]  = coarse_d;
    e_bub[0]  = bub_bit;
    e_ramp[0] = in_ramp;
    if (!e_rst[0] && bub_bit >= 0) bubbles++;
    if (!e_rst[0] && side != 0 && bub_bit < 0) bubble_skipped++;
  end

  // ---- checks -------------------------------------------------------------------------------
  int  checks = 0, failures = 0, unknown_outputs = 0, reset_checks = 0, discriminating = 0;
  int  ramp_hits [0:63];
  bit  seen [0:63];
  bit  armed = 1'b0;                       // set once rst_n has first fallen

  function automatic int unknown_bits(input logic [5:0] w);
    int n;
    n = 0;
    for (int i = 0; i < 6; i++) if (w[i] !== 1'b0 && w[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check(input logic [5:0] want, input string what);
    int nx;
    checks++;
    nx = unknown_bits(dout);
    unknown_outputs += nx;
    if (nx > 0 || dout !== want) begin
      failures++;
      if (failures <= MAXPRINT) begin
        if (nx > 0)
          $display("FAIL t = %0.3f ns: %s: expected %0d, got %b", $realtime / 1000.0, what, want, dout);
        else
          $display("FAIL t = %0.3f ns: %s: expected %0d, got %0d", $realtime / 1000.0, what, want, dout);
      end
    end
  endtask

  // dout is read 1 ns after every rising edge, once the first reset has acted
  always @(posedge clk) begin
    #1000;
    if (armed) begin
      if (e_rst[1]) begin
        reset_checks++;
        check(6'd0, "reset contents of the pipeline");
      end else begin
        string bub;
        bub = "";
        if (e_bub[1] >= 0) bub = $sformatf(" (bubble at bit %0d)", e_bub[1]);
        check(e_code[1], $sformatf("vd = %0.3f mV, fine = %h%s, coarse = %b",
              e_vd[1] * 1000.0, e_fine[1], bub, e_crs[1]));
        seen[e_code[1]] = 1'b1;
        if (e_ramp[1]) ramp_hits[e_code[1]]++;
        if (!e_rst[0] && !e_rst[2] && (e_code[1] !== e_code[0] || e_code[1] !== e_code[2]))
          discriminating++;                // a latency of 1 or 3 cycles would show here
      end
    end
  end

  // an asynchronous reset: dout reads 0 200 ps after rst_n falls, with no clock edge
  always @(negedge rst_n) begin
    armed = 1'b1;
    clear_pipe();
    #200;
    reset_checks++;
    check(6'd0, "200 ps after rst_n fell, no clock edge");
  end

  // ---- stimulus -----------------------------------------------------------------------------
  // vd follows a function of time in steps of DV ps, sampled by the model on each rising edge.
  task automatic drive_ramp(input int n);
    real t0;
    t0 = $realtime;
    in_ramp = 1'b1;
    while ($realtime < t0 + n * T) begin
      vd = RAMP_LO + RAMP_DV * ($realtime - t0) / T;
      #(DV);
    end
    in_ramp = 1'b0;
  endtask

  task automatic drive_sine(input real t0, input int n);
    while ($realtime < t0 + n * T) begin
      vd = AMP * $sin(2.0 * PI * NCYC * ($realtime - t0) / (NSINE * T));
      #(DV);
    end
  endtask

  // bubble choice for the sample taken on each rising edge, made when the model gives its word
  int sample = 0;
  always @(posedge clk) begin
    #500;
    sample++;
    side = (sample % 3 != 1) ? 0 : (((sample / 3) % 2 == 0) ? -2 : 3);
  end

  initial begin : main
    real ts;
    // power-up: rst_n X, then low; inputs X; three rising edges in reset
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #600 inputs_x = 1'b0;                  // the latches give their first words
    @(negedge clk); #1000;
    rst_n = 1'b1;                          // released between edges

    // ramp: vd has stayed at RAMP_LO since power-up; it moves from just after a rising edge,
    // in steps that never meet an edge or a sub-step of the model
    @(posedge clk);
    #(DV / 2);
    drive_ramp(NRAMP);

    // sine, with a reset pulse in the middle
    ts = $realtime;
    fork
      drive_sine(ts, NSINE);
      begin
        // a 1 ns pulse in the low phase of CLK, with no edge in it: only an asynchronous
        // reset of every stage leaves the pipeline empty (dout 0 for two more cycles)
        repeat (SINE_RST) @(posedge clk);
        @(negedge clk); #500;
        inputs_x = 1'b1;                   // the encoder's inputs unknown
        #500 rst_n = 1'b0;                 // 1 ns after CLK falling
        #1000 rst_n = 1'b1;                // 0.5 ns before CLK rising
        inputs_x = 1'b0;                   // known again before the next capture
      end
    join

    // the pipeline drains: the last samples reach dout
    repeat (3) @(posedge clk);
    #2000;

    // ---- the bench's own coverage -----------------------------------------------------------
    begin : coverage
      int ncodes, thin;
      ncodes = 0;
      thin = 0;
      for (int c = 0; c < 64; c++) begin
        ncodes += seen[c];
        if (ramp_hits[c] < 3) thin++;
      end
      if (ncodes < 64) begin
        failures++;
        $display("FAIL coverage: %0d of 64 codes checked", ncodes);
      end
      if (thin > 0) begin
        failures++;
        $display("FAIL coverage: %0d codes checked fewer than 3 times on the ramp", thin);
      end
      if (bubbles < 100) begin
        failures++;
        $display("FAIL coverage: %0d bubbles", bubbles);
      end
      if (discriminating < 100) begin
        failures++;
        $display("FAIL coverage: %0d checks pin the latency", discriminating);
      end
      $display("codes_checked = %0d", ncodes);
    end

    if (failures > MAXPRINT) $display("... %0d more failures not printed", failures - MAXPRINT);
    $display("checks = %0d", checks);
    $display("reset_checks = %0d", reset_checks);
    $display("discriminating = %0d", discriminating);
    $display("bubbles = %0d", bubbles);
    $display("bubbles_skipped = %0d", bubble_skipped);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $display("DONE");
    $finish;
  end

endmodule

`default_nettype wire
