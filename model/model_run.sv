// ------------------------------------------------------------------------------------------
// model_run.sv: the model's records: transitions, yield, spectrum
// ------------------------------------------------------------------------------------------
// vvp model_run.vvp +model_params=FILE +mode=MODE +out=FILE
//   transitions  the nominal model's 63 transition levels (V), one a line, with no comparator
//                offset (the preprocessor alone, as the static bench reads the transistors)
//   yield        +draws=N mismatch draws (seeds 1..N): prints nmc_draws and nmc_pass, the draws
//                with no missing code (T_(n+1) > T_n for n = 1..62). A draw's levels are the
//                nominal ones moved by each mismatch term times its sensitivity dT_n/dterm, taken
//                through the model's own chain at the nominal levels (one Newton step)
//   sndr         +draws=N draws (seeds 1001..1000+N) with comparator noise: each converts a
//                coherent sine, 127 cycles in 1024 samples at 200 MS/s, of +-10^(-0.5/20) half
//                the nominal span, T63 - T1 scaled to 64 codes, around its middle, through
//                the model and rtl/encoder.sv; the 1024 codes of draw d go to OUT, one line
//                "d code ideal" each (ideal: the model's static code of the pins two cycles back)
//   trace        the nominal model on the feedthrough bench's sine (241.7 mV peak of vd at
//                127/1024 x 200 MHz), 2 periods on the sub-step grid (compile with
//                -Pmodel_run.DTP=25): time, vd at the source and pins, the 16 fine signals, the
//                nominal taps T1..T19, VRT, VRB, as the feedthrough bench's transient table
`timescale 1ps/1ps
`default_nettype none

module model_run #(
  parameter real DTP = 625.0              // the model's sub-step (ps); the trace takes 25
);
  localparam int  T    = 5000;             // ps
  localparam int  NS   = 1024;
  localparam int  NCYC = 127;
  localparam real PI   = 3.141592653589793;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vd = 0.0;
  logic [15:0] fine;
  logic [2:0]  coarse;
  logic [5:0]  ideal, dout;

  umafold_model #(.DT(DTP)) m (.clk(clk), .vd(vd), .fine(fine), .coarse(coarse), .ideal(ideal));
  umafold_encoder enc (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .dout(dout));

  always #(T/2) clk = ~clk;

  string params, mode, out;
  logic [5:0] id [0:2];
  int    draws, fo;
  bit    nominal;                         // +nominal: no mismatch (the recorded comparisons)

  // ---- yield by sensitivities ---------------------------------------------------------------
  // terms: 0-11 dr, 12-23 kp, 24-35 ep, 36-55 dg, 56-75 kg, 76-79 ef, 80-95 coff
  localparam int NT = 96;
  real T0 [1:63], sl0 [1:63];
  real th0 [0:NT-1], ths [0:NT-1];
  localparam int NSMAX = 6048;
  int  sn [0:NSMAX-1], sc [0:NSMAX-1], ns;
  real sv [0:NSMAX-1];

  // a term's nominal value: the comparators' systematic offset, else zero
  function automatic real th0c(input int c);
    return (c >= 80) ? m.comp_offset : 0.0;
  endfunction

  function automatic real term(input int c);
    if (c < 12) return m.dr[c];
    if (c < 24) return m.kp[c - 12];
    if (c < 36) return m.ep[c - 24];
    if (c < 56) return m.dg[(c - 36) / 5][(c - 36) % 5];
    if (c < 76) return m.kg[(c - 56) / 5][(c - 56) % 5];
    if (c < 80) return m.ef[c - 76];
    return m.coff[c - 80];
  endfunction

  task automatic set_term(input int c, input real x);
    if (c < 12) m.dr[c] = x;
    else if (c < 24) m.kp[c - 12] = x;
    else if (c < 36) m.ep[c - 24] = x;
    else if (c < 56) m.dg[(c - 36) / 5][(c - 36) % 5] = x;
    else if (c < 76) m.kg[(c - 56) / 5][(c - 56) % 5] = x;
    else if (c < 80) m.ef[c - 76] = x;
    else m.coff[c - 80] = x;
  endtask

  // A term is kept where its sensitivity times its spread (over 200 draws) moves T_n by more
  // than 10 uV (0.00125 LSB; at most 96 terms a level are left out, below 0.1 mV rss).
  task automatic sensitivities();
    real h, y, s, d;
    for (int c = 0; c < NT; c++) ths[c] = 0.0;
    for (int k = 1; k <= 200; k++) begin
      m.draw(100000 + k);
      for (int c = 0; c < NT; c++) begin
        d = term(c);
        ths[c] += d * d / 200.0;
      end
    end
    for (int c = 0; c < NT; c++) ths[c] = $sqrt(ths[c] - th0c(c) * th0c(c));
    m.zero_draw();
    m.transitions();
    for (int n = 1; n < 64; n++) begin
      if (!m.found[n]) begin
        $display("model_run: the nominal model has no transition %0d", n);
        $fatal(1);
      end
      T0[n] = m.T[n];
      sl0[n] = m.slope[n];
    end
    for (int c = 0; c < NT; c++) th0[c] = term(c);
    for (int c = 0; c < NT; c++) begin
      h = 1e-4;
      set_term(c, th0[c] + h);
      for (int n = 1; n < 64; n++) begin
        if (c >= 80 && (c - 80) != n % 16) continue;
        y = m.ysig(n % 16, T0[n]);
        s = -y / (h * sl0[n]);
        if ((s > 0 ? s : -s) * ths[c] > 1e-5) begin
          if (ns == NSMAX) begin
            $display("model_run: more than %0d sensitivities", NSMAX);
            $fatal(1);
          end
          sn[ns] = n;
          sc[ns] = c;
          sv[ns] = s;
          ns++;
        end
      end
      set_term(c, th0[c]);
    end
  endtask

  task automatic run_yield();
    real tl [1:63], dth [0:NT-1];
    int  pass;
    bit  ok;
    sensitivities();
    pass = 0;
    for (int d = 1; d <= draws; d++) begin
      m.draw(d);
      for (int c = 0; c < NT; c++) dth[c] = term(c) - th0[c];
      for (int n = 1; n < 64; n++) tl[n] = T0[n];
      for (int i = 0; i < ns; i++) tl[sn[i]] += sv[i] * dth[sc[i]];
      ok = 1;
      for (int n = 1; n < 63; n++) if (tl[n + 1] <= tl[n]) ok = 0;
      pass += ok;
    end
    $display("nmc_draws = %0d", draws);
    $display("nmc_pass = %0d", pass);
    $display("nmc_terms = %0d", ns);
  endtask

  // ---- spectrum -----------------------------------------------------------------------------
  task automatic run_sndr();
    real span, mid, amp, t0;
    m.zero_draw();
    m.transitions();
    span = (m.T[63] - m.T[1]) * 64.0 / 62.0;
    mid  = 0.5 * (m.T[63] + m.T[1]);
    amp  = 0.5 * span * $pow(10.0, -0.5 / 20.0);
    for (int d = 1; d <= draws; d++) begin
      if (nominal) m.zero_draw(); else m.draw(1000 + d);
      m.noise_seed = 5000 + d;
      m.start();
      rst_n = 1'b0;
      @(negedge clk);
      rst_n = 1'b1;
      // 20 cycles to settle, then 1024 samples; dout lags the sampling edge by 2 cycles
      t0 = $realtime;
      fork
        begin : drive
          forever begin
            vd = mid + amp * $sin(2.0 * PI * NCYC / NS * ($realtime - t0) / T);
            #(m.DT);
          end
        end
        begin : take
          repeat (20) @(posedge clk);
          for (int k = 0; k < NS + 2; k++) begin
            @(posedge clk);
            #(T / 4);
            id[2] = id[1];
            id[1] = id[0];
            id[0] = ideal;
            if (k >= 2) $fdisplay(fo, "%0d %0d %0d", d, dout, id[2]);
          end
        end
      join_any
      disable drive;
    end
  endtask

  // ---- trace for the comparison with the feedthrough bench's transient ---------------------
  task automatic run_trace();
    real t, f;
    f = 200e6 * NCYC / NS;
    $fwrite(fo, " time vd vdpin");
    for (int s = 0; s < 16; s++) $fwrite(fo, " f%0d", s);
    for (int k = 1; k <= 19; k++) $fwrite(fo, " t%0d", k);
    $fwrite(fo, " vrt vrb\n");
    m.zero_draw();
    m.start();
    for (int k = 0; k < $rtoi(2.0 / f / (DTP * 1e-12)); k++) begin
      t = k * DTP * 1e-12;
      vd = 0.2417 * $sin(2.0 * PI * f * t);
      #(DTP);
      $fwrite(fo, "%.9e %.9e %.9e", t, vd, m.xpin);
      for (int s = 0; s < 16; s++)
        $fwrite(fo, " %.9e", m.fine_now(s));
      for (int k2 = 1; k2 <= 19; k2++) $fwrite(fo, " %.9e", m.tap[k2]);
      $fwrite(fo, " %.9e %.9e\n", m.vrt_pin, m.vrb_pin);
    end
  endtask

  initial begin
    if (!$value$plusargs("model_params=%s", params) || !$value$plusargs("mode=%s", mode)) begin
      $display("model_run: +model_params and +mode are needed");
      $fatal(1);
    end
    if (!$value$plusargs("draws=%d", draws)) draws = 0;
    if (!$value$plusargs("out=%s", out)) out = "";
    nominal = $test$plusargs("nominal");
    // the model has read the parameters at time 0 (its own +model_params)
    #1;
    if (mode == "transitions") begin
      // the preprocessor's levels alone, as the static bench has them: no comparator offset
      fo = $fopen(out, "w");
      m.zero_draw();
      for (int s = 0; s < 16; s++) m.coff[s] = 0.0;
      m.transitions();
      for (int n = 1; n < 64; n++) begin
        if (!m.found[n]) begin
          $display("model_run: no transition %0d", n);
          $fatal(1);
        end
        $fdisplay(fo, "%.9e", m.T[n]);
      end
      $fclose(fo);
    end else if (mode == "yield") begin
      run_yield();
    end else if (mode == "trace") begin
      fo = $fopen(out, "w");
      run_trace();
      $fclose(fo);
    end else if (mode == "sndr") begin
      fo = $fopen(out, "w");
      run_sndr();
      $fclose(fo);
    end else begin
      $display("model_run: unknown mode %s", mode);
      $fatal(1);
    end
    $display("model_run done");
    $finish;
  end

endmodule

`default_nettype wire
