// Exhaustive bench of umafold_encoder against vectors written by reference.py.
//
//   vvp encoder_tb.vvp +vectors=build/encoder/vectors.hex
//
// Clock 200 MHz. The inputs go X from 0.3 ns after CLK rising, while the comparators
// decide, and each vector is applied 1.2 ns after CLK rising, as the comparators' output
// latches would give it, so only a capture on the next rising edge sees it. Its code is
// expected on dout 0.5 ns after the second rising edge that follows (latency 2 cycles).
// Reset: dout must read 0, never X or Z, from the first reset on; a mid-cycle reset must
// clear dout with no clock edge and must clear every pipeline stage. Prints
// "name = number" lines and DONE at the end.
`timescale 1ps/1ps
`default_nettype none

module encoder_tb;
  localparam int T = 5000;           // clock period, ps
  localparam int MAXV = 8192;

  logic        clk = 1'b0;
  logic        rst_n;               // X, then 0 at the first step: a real falling edge
  logic [15:0] fine;                 // left X until the reset has acted
  logic [2:0]  coarse;
  logic [5:0]  dout;

  umafold_encoder dut (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .dout(dout));

  always #(T/2) clk = ~clk;

  logic [15:0] vf [MAXV];
  logic [2:0]  vc [MAXV];
  logic [5:0]  ve [MAXV];
  int nvec = 0, failures = 0, unknown = 0, checked = 0, discriminating = 0, reset_checks = 0;

  task automatic check(input logic [5:0] want, input string what);
    checked++;
    if ($isunknown(dout)) begin
      unknown++;
      failures++;
      if (failures <= 20) $display("FAIL %s: dout = %b (unknown) at %0t ps", what, dout, $time);
    end else if (dout !== want) begin
      failures++;
      if (failures <= 20) $display("FAIL %s: dout = %0d, want %0d at %0t ps", what, dout, want, $time);
    end
  endtask

  // Every 0.5 ns after CLK rising the output must be known once the first reset acted.
  logic watch = 1'b0;
  always @(posedge clk) begin
    #500;
    if (watch && $isunknown(dout)) begin
      unknown++;
      failures++;
      if (failures <= 20) $display("FAIL unknown dout %b at %0t ps", dout, $time);
    end
  end

  initial begin : main
    string path;
    int fd, r;
    logic [15:0] f;
    logic [2:0]  c;
    logic [5:0]  e;

    if (!$value$plusargs("vectors=%s", path)) begin
      $display("ERROR no +vectors=FILE");
      $finish;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end
    while (!$feof(fd) && nvec < MAXV) begin
      r = $fscanf(fd, "%h %h %h\n", f, c, e);
      if (r == 3) begin
        vf[nvec] = f; vc[nvec] = c; ve[nvec] = e;
        nvec++;
      end else if (r != -1) begin
        $display("ERROR garbled vector line %0d in %s", nvec + 1, path);
        $finish;
      end
    end
    $fclose(fd);
    if (nvec < 3) begin
      $display("ERROR only %0d vectors in %s", nvec, path);
      $finish;
    end

    // ---- reset with the inputs still unknown --------------------------------------
    #1 rst_n = 1'b0;
    #(T/5);
    reset_checks++; check(6'd0, "during reset, inputs X");
    @(posedge clk); #500;
    reset_checks++; check(6'd0, "during reset after a rising edge");
    watch = 1'b1;
    fine = vf[0]; coarse = vc[0];
    @(negedge clk); #1000;           // release between edges
    rst_n = 1'b1;

    // ---- stream of vectors, each checked two cycles later -------------------------
    // The first two checks see the reset contents of dout and stage 1, which decode to 0.
    for (int n = 0; n < nvec + 2; n++) begin
      @(posedge clk);
      if (n > 0 && n < nvec) begin
        #300; fine = 'x; coarse = 'x;
        #200;
      end else
        #500;
      if (n >= 2) begin
        check(ve[n-2], $sformatf("vector %0d fine=%h coarse=%h", n - 2, vf[n-2], vc[n-2]));
        if (n >= 4 && (ve[n-2] !== ve[n-3] || ve[n-2] !== ve[n-1]))
          discriminating++;          // a latency of 1 or 3 cycles would show here
      end else begin
        reset_checks++; check(6'd0, "first cycles after reset");
      end
      if (n < nvec) begin
        #700; fine = vf[n]; coarse = vc[n];
      end
    end

    // ---- short reset pulse between edges clears every stage at once ---------------
    // Held word: even fold, p = 5, coarse fold 1 -> parity disagrees, p < 8 -> fold 2,
    // code 37. Any stage left holding it shows: fine alone gives 5, coarse alone 31.
    // The pulse lies in the low phase of CLK and ends before the next edge, so only an
    // asynchronous reset of each stage clears it.
    begin : pulse
      localparam logic [15:0] HF = 16'h003f;
      localparam logic [2:0]  HC = 3'b001;
      localparam logic [5:0]  HCODE = 6'd37;
      @(posedge clk); #500; fine = HF; coarse = HC;
      repeat (3) @(posedge clk);
      #500; check(HCODE, "held vector before the reset pulse");
      @(negedge clk); #500;
      rst_n = 1'b0;
      #200;
      reset_checks++; check(6'd0, "200 ps into a reset pulse, no clock edge");
      #800;
      rst_n = 1'b1;                  // 1.5 ns after CLK falling, 1 ns before CLK rising
      @(posedge clk); #500;
      reset_checks++; check(6'd0, "1st rising edge after the pulse (stage 1 was reset)");
      @(posedge clk); #500;
      check(HCODE, "2nd rising edge after the pulse (the held vector again)");
    end

    $display("vectors = %0d", nvec);
    $display("checked = %0d", checked);
    $display("discriminating = %0d", discriminating);
    $display("reset_checks = %0d", reset_checks);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $display("DONE");
    $finish;
  end
endmodule

`default_nettype wire
