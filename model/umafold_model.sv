// ------------------------------------------------------------------------------------------
// umafold_model.sv: real-number model of the umafold analog front
// ------------------------------------------------------------------------------------------
// Input vd is the differential source voltage (V) ahead of the 1 kOhm legs. Every parameter
// comes from model/params.sh (block runs at one corner), read from +model_params=FILE.
//
// Static chain, at the differential pin voltage x:
//   references    r_p = tap(1 + 2p) - tap(19 - 2p) for quads p = 1..10 (ladder block run),
//                 r_0 = vrb - vrt and r_11 = vrt - vrb for the terminating quads
//   preamp p      v_p = P(x - r_p - dr_p) (1 + k_p) + e_p                          (Thevenin)
//   string tap m  a_m = sum_p W[m][p] v_p          (string block run, preamps behind R_out)
//   folder pair   g_jn = G(a_m(j,n) - dg_jn) (1 + k_jn)
//                 P and G are the preamp's and a folder pair's transfers from their block runs
//                 (open-output preamp; one pair with the others steered), on fixed grids
//   folder j      F_j = sign_j (sum_n (-1)^n g_jn + e_j)                             (Thevenin)
//   fine s        y_s = sum_j R[s][j] F_j       (ring block run, folders behind R_out)
//   coarse i      c_i = a_m at m = 5, 9, 13 (k = 16, 32, 48)
// dr, k, dg, e are the mismatch terms of one draw (task draw); each is a sum over the devices
// of the block of their Pelgrom offsets times the block's own sensitivity (comments there).
// Dynamics: the pins follow vd through one pole tau_in = 1 kOhm (200 fF + pins); the input
// slews the ladder, so each quad's reference moves by kappa_q dx/dt (ripple block run), taken
// at the reference nearest x; the string taps follow through tau_pre (string tap's -3 dB point
// from the pins), applied to x ahead of the chain, as the preamps are near linear there; each folded signal follows through
// tau_fold (the rest of the fine signals' bandwidth); fine signal s is read delay_s after that,
// the coarse inputs delay_coarse after the string.
// Comparator s decides y_s + offset_s + noise > 0 on CLK rising; its noise is a .noise
// estimate (blocks' input-referred density over the fold pole's noise bandwidth), not a
// simulation of the latch. fine and coarse change 0.5 ns after CLK rising, as the SR latches'.
`timescale 1ps/1ps
`default_nettype none

module umafold_model #(
  parameter real DT = 625.0               // ps, the sub-step: an eighth of the 200 MHz clock
) (
  input  logic        clk,
  input  real         vd,
  output logic [15:0] fine,
  output logic [2:0]  coarse,
  output logic [5:0]  ideal
);

  // ---- parameters -------------------------------------------------------------------------
  real vrt_pin, vrb_pin, tap [1:19];
  real pre_gain, pre_width, pre_rout, pre_ldrop, pre_stail, pre_idgm;
  localparam int  NPT = 321;              // preamp transfer, -0.64..+0.64 V of its input
  localparam real PU0 = -0.64;
  localparam real PDU = 0.004;
  localparam int  NFT = 501;              // folder pair transfer, -0.5..+0.5 V
  localparam real FU0 = -0.5;
  localparam real FDU = 0.002;
  real pre_tab [0:NPT-1], fold_tab [0:NFT-1];
  real ws [0:18][0:11];
  real fold_gain, fold_width, fold_rout, fold_vcm, fold_isrc, fold_vdeg, fold_stail, fold_ssrc;
  real wr [0:15][0:3];
  real tau_in, tau_pre, tau_fold, delay_s [0:15], delay_coarse, noise_in;
  real kappa [0:9];                        // s: quad q's reference moves by kappa_q dx/dt
  real lad_eps [0:19];
  real pre_in_vt, pre_in_beta, pre_tail_vt, pre_tail_beta, pre_load_eps;
  real fold_pair_vt, fold_pair_beta, fold_tail_vt, fold_tail_beta, fold_deg_eps;
  real fold_src_vt, fold_src_beta, fold_load_eps;
  real comp_offset, comp_sigma [0:13], coarse_vt;
  real noise_fine;                          // V at the comparators' inputs

  localparam real LSB = 0.008;
  localparam real VD0 = -0.256;           // vd at k = 0
  localparam int  NX  = 321;              // table of the folded signals, -320..+320 mV
  localparam real X0  = -0.32;
  localparam real DX  = 0.002;
  localparam int  NH  = 4096;             // history of the string's input

  // folder j, pair n reads string tap tapm[j][n]; -1 marks F2's steered fifth pair
  int tapm [0:3][0:4] = '{'{1, 5, 9, 13, 17}, '{2, 6, 10, 14, 18}, '{3, 7, 11, 15, -1},
                         '{0, 4, 8, 12, 16}};
  real fsign [0:3] = '{1.0, 1.0, 1.0, -1.0};   // F3's outputs are swapped

  // ---- one draw's mismatch terms (zero: nominal) ----------------------------------------------
  real dr [0:11], kp [0:11], ep [0:11];
  real dg [0:3][0:4], kg [0:3][0:4], ef [0:3];
  real coff [0:15], ccoff [0:2];

  // ---- reading the parameter file -----------------------------------------------------------
  int fd;
  function automatic real get(input string name);
    string got;
    logic [8*80-1:0] word;
    real value;
    int n;
    n = $fscanf(fd, "%s %f\n", word, value);
    got = $sformatf("%0s", word);
    if (n != 2 || got != name) begin
      $display("umafold_model: parameter file: expected %s, read '%s' (%0d fields)", name, got, n);
      $fatal(1);
    end
    return value;
  endfunction

  task automatic load(input string path);
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("umafold_model: cannot open %s", path);
      $fatal(1);
    end
    vrt_pin = get("vrt_pin");
    vrb_pin = get("vrb_pin");
    for (int t = 1; t <= 19; t++) tap[t] = get($sformatf("tap%0d", t));
    pre_gain = get("pre_gain");
    pre_width = get("pre_width");
    void'(get("pre_fit_rms"));
    for (int i = 0; i < NPT; i++) pre_tab[i] = get($sformatf("pre_tab_%0d", i));
    pre_rout = get("pre_rout");
    pre_ldrop = get("pre_ldrop");
    pre_stail = get("pre_stail");
    pre_idgm = get("pre_idgm");
    for (int m = 0; m < 19; m++)
      for (int p = 0; p < 12; p++) ws[m][p] = get($sformatf("ws_%0d_%0d", m, p));
    fold_gain = get("fold_gain");
    fold_width = get("fold_width");
    void'(get("fold_fit_rms"));
    for (int i = 0; i < NFT; i++) fold_tab[i] = get($sformatf("fold_tab_%0d", i));
    fold_rout = get("fold_rout");
    fold_vcm = get("fold_vcm");
    fold_isrc = get("fold_isrc");
    fold_vdeg = get("fold_vdeg");
    fold_stail = get("fold_stail");
    fold_ssrc = get("fold_ssrc");
    for (int s = 0; s < 16; s++)
      for (int j = 0; j < 4; j++) wr[s][j] = get($sformatf("wr_%0d_%0d", s, j));
    tau_in = get("tau_in");
    tau_pre = get("tau_pre");
    tau_fold = get("tau_fold");
    for (int s = 0; s < 16; s++) delay_s[s] = get($sformatf("delay_%0d", s));
    delay_coarse = get("delay_coarse");
    for (int q = 0; q < 10; q++) kappa[q] = get($sformatf("ripple_kappa_%0d", q));
    noise_in = get("noise_in");
    for (int i = 0; i < 20; i++) lad_eps[i] = get($sformatf("lad_eps_%0d", i));
    pre_in_vt = get("pre_in_vt");
    pre_in_beta = get("pre_in_beta");
    pre_tail_vt = get("pre_tail_vt");
    pre_tail_beta = get("pre_tail_beta");
    pre_load_eps = get("pre_load_eps");
    fold_pair_vt = get("fold_pair_vt");
    fold_pair_beta = get("fold_pair_beta");
    fold_tail_vt = get("fold_tail_vt");
    fold_tail_beta = get("fold_tail_beta");
    fold_deg_eps = get("fold_deg_eps");
    fold_src_vt = get("fold_src_vt");
    fold_src_beta = get("fold_src_beta");
    fold_load_eps = get("fold_load_eps");
    comp_offset = get("comp_offset");
    comp_sigma[0] = get("comp_sigma_xm1");
    comp_sigma[1] = get("comp_sigma_xm2");
    comp_sigma[2] = get("comp_sigma_xr1");
    comp_sigma[3] = get("comp_sigma_xr2");
    comp_sigma[4] = get("comp_sigma_xp1");
    comp_sigma[5] = get("comp_sigma_xp2");
    comp_sigma[6] = get("comp_sigma_xl1");
    comp_sigma[7] = get("comp_sigma_xl2");
    comp_sigma[8] = get("comp_sigma_xl3");
    comp_sigma[9] = get("comp_sigma_xl4");
    comp_sigma[10] = get("comp_sigma_xk1");
    comp_sigma[11] = get("comp_sigma_xk2");
    comp_sigma[12] = get("comp_sigma_xmt");
    comp_sigma[13] = get("comp_sigma_xlt");
    coarse_vt = get("coarse_vt");
    $fclose(fd);
  endtask

  // ---- static chain ---------------------------------------------------------------------------
  function automatic real ref_of(input int p);
    if (p == 0)  return vrb_pin - vrt_pin;
    if (p == 11) return vrt_pin - vrb_pin;
    return tap[2 * p - 1] - tap[21 - 2 * p];
  endfunction

  real rbase [0:11];                       // nominal references
  real v [0:11], a [0:18], F [0:3];

  // string tap m from the preamps near it (W falls by about 4 a tap: 9 preamps either way)
  int plo [0:18], phi [0:18];

  // a block's measured transfer at u, linear between its grid points, held beyond its ends
  function automatic real curve(input int which, input real u);
    real w;
    int  i;
    if (which == 0) begin
      w = (u - PU0) / PDU;
      if (w <= 0.0) return pre_tab[0];
      if (w >= NPT - 1) return pre_tab[NPT - 1];
      i = $rtoi(w);
      return pre_tab[i] + (w - i) * (pre_tab[i + 1] - pre_tab[i]);
    end
    w = (u - FU0) / FDU;
    if (w <= 0.0) return fold_tab[0];
    if (w >= NFT - 1) return fold_tab[NFT - 1];
    i = $rtoi(w);
    return fold_tab[i] + (w - i) * (fold_tab[i + 1] - fold_tab[i]);
  endfunction

  function automatic void chain(input real x);
    for (int p = 0; p < 12; p++)
      v[p] = curve(0, x - rbase[p] - dr[p]) * (1.0 + kp[p]) + ep[p];
    for (int m = 0; m < 19; m++) begin
      real s;
      s = 0.0;
      for (int p = plo[m]; p <= phi[m]; p++) s += ws[m][p] * v[p];
      a[m] = s;
    end
    for (int j = 0; j < 4; j++) begin
      real s;
      s = ef[j];
      for (int n = 0; n < 5; n++) begin
        real u, sg;
        u  = (tapm[j][n] < 0) ? -1.2 : a[tapm[j][n]];
        sg = (n % 2 == 0) ? 1.0 : -1.0;
        s += sg * curve(1, u - dg[j][n]) * (1.0 + kg[j][n]);
      end
      F[j] = fsign[j] * s;
    end
  endfunction

  function automatic real fine_of(input int s);
    return wr[s][0] * F[0] + wr[s][1] * F[1] + wr[s][2] * F[2] + wr[s][3] * F[3];
  endfunction

  // ---- transition levels ---------------------------------------------------------------------
  // T_n (n = 1..63) is where fine signal n mod 16, with its comparator's offset, crosses zero
  // within 4 LSB of its ideal level; it rises there for even n div 16 and falls for odd. A level
  // with no such crossing is missing (found[n] = 0).
  real T [1:63], slope [1:63];
  bit  found [1:63];

  function automatic real ysig(input int s, input real x);
    chain(x);
    return fine_of(s) + coff[s];
  endfunction

  task automatic transitions();
    for (int n = 1; n < 64; n++) begin
      int  s;
      real dir, lo, hi, ylo, yhi, mid, ym;
      s   = n % 16;
      dir = ((n / 16) % 2 == 0) ? 1.0 : -1.0;
      lo  = VD0 + n * LSB - 4 * LSB;
      hi  = VD0 + n * LSB + 4 * LSB;
      ylo = dir * ysig(s, lo);
      yhi = dir * ysig(s, hi);
      found[n] = (ylo < 0.0 && yhi > 0.0);
      if (found[n]) begin
        for (int i = 0; i < 40; i++) begin
          mid = 0.5 * (lo + hi);
          ym  = dir * ysig(s, mid);
          if (ym > 0.0) hi = mid; else lo = mid;
        end
        T[n] = 0.5 * (lo + hi);
        slope[n] = (ysig(s, T[n] + 1e-4) - ysig(s, T[n] - 1e-4)) / 2e-4;
      end else begin
        T[n] = 0.0;
        slope[n] = 0.0;
      end
    end
  endtask

  // code of a static input by the transition levels (missing levels count as not passed)
  function automatic int code_of(input real x);
    int c;
    c = 0;
    for (int n = 1; n < 64; n++) if (found[n] && x >= T[n]) c++;
    return c;
  endfunction

  // ---- mismatch draw --------------------------------------------------------------------------
  // Each device's offset is its kit sigma (model/fit.py: netlist sizes, kit coefficients) times
  // a unit normal; the block's equation takes it to the term it moves.
  int seed;
  function automatic real z();
    return $dist_normal(seed, 0, 1000000) / 1000000.0;
  endfunction

  task automatic zero_draw();
    for (int p = 0; p < 12; p++) begin dr[p] = 0; kp[p] = 0; ep[p] = 0; end
    for (int j = 0; j < 4; j++) begin
      ef[j] = 0;
      for (int n = 0; n < 5; n++) begin dg[j][n] = 0; kg[j][n] = 0; end
    end
    for (int s = 0; s < 16; s++) coff[s] = comp_offset;
    for (int i = 0; i < 3; i++) ccoff[i] = 0;
  endtask

  task automatic draw(input int draw_seed);
    real vt [1:19], rs [0:19], rsum, acc;
    seed = draw_seed;
    zero_draw();
    // ladder: taps of a string of 20 segments R (1 + eps), pins fixed
    rsum = 0;
    for (int i = 0; i < 20; i++) begin rs[i] = 1.0 + lad_eps[i] * z(); rsum += rs[i]; end
    acc = 0;
    for (int t = 1; t <= 19; t++) begin
      acc += rs[t - 1];
      vt[t] = vrb_pin + (vrt_pin - vrb_pin) * acc / rsum - (vrb_pin + (vrt_pin - vrb_pin) * t / 20.0);
    end
    for (int p = 1; p <= 10; p++) dr[p] = vt[2 * p - 1] - vt[21 - 2 * p];
    // preamp quad: four input devices refer 1:1 (Vth) and by their own Id/gm (beta); two tails of
    // d ln I / d VBN = pre_stail scale its output; two loads move its Thevenin voltage by
    // the drop across them
    for (int p = 0; p < 12; p++) begin
      for (int d = 0; d < 4; d++) dr[p] += pre_in_vt * z() + pre_idgm * pre_in_beta * z();
      for (int d = 0; d < 2; d++) kp[p] += 0.5 * (pre_stail * pre_tail_vt * z() + pre_tail_beta * z());
      ep[p] = pre_ldrop * pre_load_eps * (z() - z());
    end
    // folder pair: two devices 1:1 and by Id/gm = f/2; its tail (degenerated, d ln I / d VBF =
    // fold_stail) scales it, its degeneration resistor by -stail vdeg eps
    for (int j = 0; j < 4; j++) begin
      for (int n = 0; n < 5; n++) begin
        for (int d = 0; d < 2; d++) dg[j][n] += fold_pair_vt * z() + 0.5 * fold_width * fold_pair_beta * z();
        kg[j][n] = fold_stail * fold_tail_vt * z() + (1.0 - fold_stail * fold_vdeg) * fold_tail_beta * z()
                 - fold_stail * fold_vdeg * fold_deg_eps * z();
      end
      // PMOS sources, two instances a side, each fold_isrc / 4: their current difference
      // through half the output resistance; the loads by the drop across them
      acc = 0;
      for (int d = 0; d < 4; d++)
        acc += ((d < 2) ? 1.0 : -1.0) * (fold_isrc / 4) * (fold_ssrc * fold_src_vt * z() + fold_src_beta * z());
      ef[j] = acc * fold_rout / 2 + fold_vcm * fold_load_eps * (z() - z());
    end
    // fine comparators: each device's Vth offset times its sensitivity from the offset search
    for (int s = 0; s < 16; s++)
      for (int d = 0; d < 14; d++) coff[s] += comp_sigma[d] * z();
    // coarse comparators: the input pair alone
    for (int i = 0; i < 3; i++) ccoff[i] = coarse_vt * (z() - z());
  endtask

  // ---- set-up ---------------------------------------------------------------------------------
  task automatic setup(input string path);
    real gsum;
    load(path);
    for (int p = 0; p < 12; p++) rbase[p] = ref_of(p);
    for (int m = 0; m < 19; m++) begin
      plo[m] = 11;
      phi[m] = 0;
      for (int p = 0; p < 12; p++)
        if (ws[m][p] > 1e-5 || ws[m][p] < -1e-5) begin
          if (p < plo[m]) plo[m] = p;
          if (p > phi[m]) phi[m] = p;
        end
    end
    // comparator noise at the comparators' inputs: the input-referred estimate times the
    // nominal fine signals' mean slope at their transitions
    zero_draw();
    transitions();
    gsum = 0;
    for (int n = 1; n < 64; n++) gsum += (slope[n] < 0) ? -slope[n] : slope[n];
    noise_fine = noise_in * gsum / 63.0;
  endtask

  // ---- time domain ----------------------------------------------------------------------------
  bit  is_static, with_noise;
  int  noise_seed;
  real ftab [0:4*NX-1], ctab [0:3*NX-1];
  real xpin, xpre, ff [0:3], ffp [0:3];
  real hx [0:NH-1], hf [0:4*NH-1];
  int  hp;

  task automatic build_table();
    for (int i = 0; i < NX; i++) begin
      chain(X0 + i * DX);
      for (int j = 0; j < 4; j++) ftab[j * NX + i] = F[j];
      ctab[0 * NX + i] = a[5];
      ctab[1 * NX + i] = a[9];
      ctab[2 * NX + i] = a[13];
    end
  endtask

  function automatic real lookup(input int base, input real x, input int which);
    real u;
    int  i;
    u = (x - X0) / DX;
    if (u < 0.0) u = 0.0;
    if (u > NX - 1.001) u = NX - 1.001;
    i = $rtoi(u);
    u = u - i;
    if (which == 0) return ftab[base + i] + u * (ftab[base + i + 1] - ftab[base + i]);
    return ctab[base + i] + u * (ctab[base + i + 1] - ctab[base + i]);
  endfunction

  // fine signal s as its comparator sees it now: the folded signals delay_s ago, linear
  // between sub-steps
  // (a delay under one sub-step reads the present and last sub-steps; longer ones, as in a
  // trace on a fine grid, the folded signals' history)
  int  di [0:15];
  real du [0:15];
  bit  long_delays;
  function automatic real fine_now(input int s);
    int  k0, k1;
    real y;
    if (di[s] == 0)
      return wr[s][0] * (ff[0] + du[s] * (ffp[0] - ff[0])) + wr[s][1] * (ff[1] + du[s] * (ffp[1] - ff[1]))
           + wr[s][2] * (ff[2] + du[s] * (ffp[2] - ff[2])) + wr[s][3] * (ff[3] + du[s] * (ffp[3] - ff[3]));
    k0 = (hp - di[s]) & (NH - 1);
    k1 = (k0 - 1) & (NH - 1);
    y  = 0.0;
    for (int j = 0; j < 4; j++)
      y += wr[s][j] * (hf[j * NH + k0] + du[s] * (hf[j * NH + k1] - hf[j * NH + k0]));
    return y;
  endfunction

  // the string's input d seconds ago, linear between sub-steps
  function automatic real past(input real d);
    real u;
    int  i, k0, k1;
    u  = d / (DT * 1e-12);
    i  = $rtoi(u);
    u  = u - i;
    k0 = (hp - i) & (NH - 1);
    k1 = (k0 - 1) & (NH - 1);
    return hx[k0] + u * (hx[k1] - hx[k0]);
  endfunction

  real ain, apre, afold;
  initial begin
    string path;
    fine = '0;
    coarse = '0;
    ideal = '0;
    is_static  = $test$plusargs("model_static");
    if (!$value$plusargs("model_noise=%d", with_noise)) with_noise = 0;
    if (!$value$plusargs("model_seed=%d", noise_seed)) noise_seed = 1;
    if ($value$plusargs("model_params=%s", path)) begin
      int dseed;
      setup(path);
      if ($value$plusargs("model_draw=%d", dseed) && dseed != 0) begin
        draw(dseed);
        transitions();
      end
      start();
    end
  end

  // start the time-domain run from the present draw
  // (the transition levels, which `ideal` uses, are those of the last call of transitions)
  task automatic start();
    if (!is_static && (tau_in <= 0.0 || tau_pre <= 0.0 || tau_fold <= 0.0)) begin
      $display("umafold_model: the parameters hold no poles (a static run): only +model_static runs on them");
      $fatal(1);
    end
    build_table();
    ain   = 1.0 - $exp(-DT * 1e-12 / tau_in);
    apre  = 1.0 - $exp(-DT * 1e-12 / tau_pre);
    afold = 1.0 - $exp(-DT * 1e-12 / tau_fold);
    xpin = 0.0;
    xpre = 0.0;
    for (int j = 0; j < 4; j++) begin
      ff[j] = lookup(j * NX, 0.0, 0);
    end
    for (int k = 0; k < NH; k++) begin
      hx[k] = 0.0;
      for (int j = 0; j < 4; j++) hf[j * NH + k] = ff[j];
    end
    long_delays = 0;
    for (int s = 0; s < 16; s++) begin
      di[s] = $rtoi(delay_s[s] / (DT * 1e-12));
      du[s] = delay_s[s] / (DT * 1e-12) - di[s];
      if (di[s] > 0) long_delays = 1;
    end
    for (int j = 0; j < 4; j++) ffp[j] = ff[j];
    hp = 0;
  endtask

  // the ladder ripple's move of the reference nearest x, per V/s of the pins' slope: linear
  // between the inner quads' thresholds (-288 + 64 q mV), held beyond them
  function automatic real kappa_at(input real x);
    real w;
    int  q;
    w = (x + 0.288) / 0.064;
    if (w <= 0.0) return kappa[0];
    if (w >= 9.0) return kappa[9];
    q = $rtoi(w);
    return kappa[q] + (w - q) * (kappa[q + 1] - kappa[q]);
  endfunction

  // sub-steps: pins, the quads' inputs with the ladder ripple, folded nodes, histories
  always #(DT) begin : substep
    real u, xold, xeff;
    int  i;
    xold  = xpin;
    xpin += ain * (vd - xpin);
    xeff  = xpin - kappa_at(xpin) * (xpin - xold) / (DT * 1e-12);
    xpre += apre * (xeff - xpre);
    u = (xpre - X0) / DX;
    if (u < 0.0) u = 0.0;
    if (u > NX - 1.001) u = NX - 1.001;
    i = $rtoi(u);
    u = u - i;
    for (int j = 0; j < 4; j++) begin
      ffp[j] = ff[j];
      ff[j] += afold * (ftab[j * NX + i] + u * (ftab[j * NX + i + 1] - ftab[j * NX + i]) - ff[j]);
    end
    hp = (hp + 1) & (NH - 1);
    hx[hp] = xpre;
    if (long_delays) for (int j = 0; j < 4; j++) hf[j * NH + hp] = ff[j];
  end

  // decisions on CLK rising; the latches' outputs 0.5 ns later
  always @(posedge clk) begin
    logic [15:0] f;
    logic [2:0]  c;
    int          code;
    real         y, xc;
    if (is_static) chain(xpin);
    for (int s = 0; s < 16; s++) begin
      y = is_static ? fine_of(s) : fine_now(s);
      y += coff[s];
      if (with_noise && !is_static) y += noise_fine * $dist_normal(noise_seed, 0, 1000000) / 1000000.0;
      f[s] = (y > 0.0);
    end
    xc = is_static ? xpin : past(delay_coarse);
    for (int i = 0; i < 3; i++) c[i] = (lookup(i * NX, xc, 1) + ccoff[i] > 0.0);
    code = code_of(xpin);
    #500;
    fine   = f;
    coarse = c;
    ideal  = code[5:0];
  end

endmodule

`default_nettype wire
