// sns_decode: symmetrical-number-system decode of the ring's frequency by candidate scoring
// (flaxlock architecture, Frequency plan; rule C3 of the logic page; the SNS idea follows the thesis
// "A wide-band frequency-tracking loop based on multiple sub-Nyquist samplers", ch. 2.2-2.3).
//
// Inputs are the alias counts of the three latches over two windows of equal length (8 x 40 ns x m,
// m = 1, 2, 4), before (n1) and after (n2) a known-sign assist step delta > 0. One candidate of the
// generated table (sns_table_pkg) fixes, for each clock i, the harmonic k_i and slope s_i of window 1
// and whether window 2 lies past the clock's next fold; each measured alias then gives the frequency
// in closed form, in count units u = 3.125/m MHz:
//     F1_i = k_i fs_i m + s_i n1_i            F2_i = k2_i fs_i m + s2_i n2_i
// with fs_i = 120, 128, 136 units (375, 400, 425 MHz at m = 1). The candidate's score R is twice the
// least worst-case residual of a fit f, f + delta to the six estimates with delta in
// [DELTA_LO, DELTA_HI]:
//     R = max(max F1 - min F1, max F2 - min F2, max F2 - min F1 - DELTA_HI m, max F1 - min F2 + DELTA_LO m)
// so a true candidate whose aliases are each within e has R <= 2e. No direction bit is thresholded:
// the window-2 prediction through the fold is part of the candidate. The table is scanned one
// candidate a clk_ref cycle (NCAND cycles, about 0.9 us), keeping the best and the best rival, a
// rival being any candidate more than NEAR entries from the winner in the table (the table is
// sorted by frequency, so near entries are the same frequency read across a fold). The read is
// accepted when the best fits within the tolerance (R_best x 4/m <= RTOL_Q[m]), its margin over
// the rival exceeds the +-5 MHz alias tolerance ((R_rival - R_best) x 4/m >= MARGIN_Q, in quarter
// units of 0.78 MHz: 7 = 5.5 MHz), and, on table A, the rival does not itself fit within the
// tolerance (R_rival x 4/m > RTOL_Q[m]): a rival that fits as the truth may is another reading of
// the same counts, and the better fit can be the wrong one (9575 MHz with some +-5 MHz alias errors
// fits 3180 MHz with R = 2 MHz and itself with 10 MHz: failure note 154); otherwise the sequencer
// takes the third window, then repeats with longer windows. Table B's decode (the third window's,
// a step of 4 assist steps that parts such rivals by their folds) keeps the first two tests: the
// third also there refused about half again as many reads and removed no wrong one (note 154).
// Outputs: f_q = (max F1 + min F1) x 4/m (FQ units of 0.390625 MHz, window 1's frequency) and
// dstep_q = the measured assist step, same units.
// tsel selects table B (sns_table_b) and its step range DELTA_LO_B-DELTA_HI_B for the third window's
// decode (seq: a window after a step down of 4 x the assist step, taken when the two-window read is
// refused): window 1 is then the third window and window 2 the decode's window 1, so that the step
// between them is again upwards; the scoring and the acceptance are the same (failure note 150).
module sns_decode
  import sns_table_pkg::*;
#(
  parameter int N_W      = 9,    // alias count width: 272 counts at most (1280 ns, 212.5 MHz)
  parameter int DELTA_LO = 3,    // assist step's least value, units of 3.125 MHz: 9.4 MHz (about +20 MHz, spread 10-40 MHz)
  parameter int DELTA_HI = 13,   // assist step's largest value: 40.6 MHz
  parameter int DELTA_LO_B = 14, // table B: the third window's step, 4 x the assist step's 13.5-28.9 MHz (docs/logic.md)
  parameter int DELTA_HI_B = 40, // = 54-116 MHz, Kv up to 20 % lower over the excursion: 43.75-125 MHz
  parameter int NEAR     = 4,    // entries either side of the winner that read the same frequency across a fold
  parameter int MARGIN_Q = 7,    // accepted margin over the rival, units of 0.78125 MHz: 5.5 MHz > the 5 MHz alias tolerance
  parameter int RTOL_Q1  = 21,   // largest accepted R_best at m = 1, units of 0.78125 MHz: 2 x (5 MHz + 1 count + rounding)
  parameter int RTOL_Q2  = 17,   // at m = 2: 2 x (5 MHz + 1 count)
  parameter int RTOL_Q4  = 15    // at m = 4: 2 x (5 MHz + 1 count)
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic           start,     // one cycle; inputs must hold until done
  input  logic [1:0]     msh,       // log2 m: 0, 1, 2
  input  logic           tsel,      // table B and its step range (the third window's decode); 0: table A
                                    // (every instance ties it: no port default, which a synthesis flow may not take)
  input  logic [N_W-1:0] n1_375, n1_400, n1_425,
  input  logic [N_W-1:0] n2_375, n2_400, n2_425,
  output logic           done,      // one cycle, with the results below valid until the next start
  output logic           ok,        // accepted
  output logic [15:0]    f_q,       // frequency read, FQ units
  output logic [15:0]    dstep_q,   // assist step read (window 2 - window 1), FQ units, signed
  output logic [9:0]     r_best,    // score of the winner, units of 3.125/m MHz (saturated)
  output logic [9:0]     margin     // rival's score minus the winner's, same units (saturated)
);
  localparam int NMAX  = (NCAND > NCAND_B) ? NCAND : NCAND_B;
  localparam int IDX_W = $clog2(NMAX + 2);
  localparam int FW    = 18;          // F values: 63 x 136 x 4 + 272 < 2^17, signed
  localparam int RW    = 10;          // saturated scores
  localparam logic [RW-1:0] RMAX = '1;
  localparam int L     = 2;           // lanes: candidates idx (lane 0) and idx + 1 (lane 1) a cycle,
                                      // processed in table order, so the result is the one-lane scan's

  // ---------------- stage 0: table read
  logic             busy;
  logic [IDX_W-1:0] idx;              // even
  logic [L-1:0]     v0;
  logic [23:0]      ent0 [L];
  logic [IDX_W-1:0] idx0;
  logic             tsel_r;           // the table of this scan, taken at start
  logic [31:0]      ncand;
  always_comb ncand = tsel_r ? 32'(NCAND_B) : 32'(NCAND);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy   <= 1'b0;
      idx    <= '0;
      v0     <= '0;
      idx0   <= '0;
      tsel_r <= 1'b0;
      for (int l = 0; l < L; l++) ent0[l] <= '0;
    end else begin
      v0 <= '0;
      if (start) begin
        busy   <= 1'b1;
        idx    <= '0;
        tsel_r <= tsel;
      end else if (busy) begin
        idx0 <= idx;
        for (int l = 0; l < L; l++) begin
          if (32'(idx) + l < ncand) begin
            ent0[l] <= tsel_r ? sns_table_b(32'(idx) + l) : sns_table(32'(idx) + l);
            v0[l]   <= 1'b1;
          end
        end
        if (32'(idx) + L >= ncand) busy <= 1'b0;
        else idx <= idx + IDX_W'(L);
      end
    end
  end

  // ---------------- stage 1: the six closed-form estimates, per lane
  function automatic logic signed [FW-1:0] est(input logic [5:0] k, input logic s,
                                               input logic [7:0] fsu, input logic [1:0] sh,
                                               input logic [N_W-1:0] n);
    logic signed [FW-1:0] c;
    logic signed [FW-1:0] nn;
    c  = FW'($signed({1'b0, k}) * $signed({1'b0, fsu})) <<< sh;
    nn = FW'($signed({1'b0, n}));
    return s ? (c + nn) : (c - nn);
  endfunction

  // window-2 harmonic and slope from window 1's and the crossing bit
  function automatic logic [6:0] next_ks(input logic [7:0] e8);
    logic [5:0] k;
    logic       s;
    logic       x;
    k = e8[5:0];
    s = e8[6];
    x = e8[7];
    if (!x) return {s, k};
    if (s) return {1'b0, k + 6'd1};   // rising up to fs/2, then falling towards (k+1) fs
    return {1'b1, k};                 // falling to 0 at k fs, then rising
  endfunction

  logic [7:0]           fsu [3];
  logic [N_W-1:0]       n1v [3];
  logic [N_W-1:0]       n2v [3];
  always_comb begin
    fsu[0] = 8'd120; fsu[1] = 8'd128; fsu[2] = 8'd136;
    n1v[0] = n1_375; n1v[1] = n1_400; n1v[2] = n1_425;
    n2v[0] = n2_375; n2v[1] = n2_400; n2v[2] = n2_425;
  end

  logic signed [FW-1:0] f1n [L][3];
  logic signed [FW-1:0] f2n [L][3];
  logic [6:0]           ks2 [L][3];
  always_comb begin
    for (int l = 0; l < L; l++) begin
      for (int c = 0; c < 3; c++) begin
        ks2[l][c] = next_ks(ent0[l][8*c +: 8]);
        f1n[l][c] = est(ent0[l][8*c +: 6], ent0[l][8*c + 6], fsu[c], msh, n1v[c]);
        f2n[l][c] = est(ks2[l][c][5:0], ks2[l][c][6], fsu[c], msh, n2v[c]);
      end
    end
  end

  logic signed [FW-1:0] f1 [L][3];
  logic signed [FW-1:0] f2 [L][3];
  logic [L-1:0]         v1;
  logic [IDX_W-1:0]     idx1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      v1   <= '0;
      idx1 <= '0;
      for (int l = 0; l < L; l++) begin
        for (int c = 0; c < 3; c++) begin
          f1[l][c] <= '0;
          f2[l][c] <= '0;
        end
      end
    end else begin
      v1   <= v0;
      idx1 <= idx0;
      for (int l = 0; l < L; l++) begin
        for (int c = 0; c < 3; c++) begin
          f1[l][c] <= f1n[l][c];
          f2[l][c] <= f2n[l][c];
        end
      end
    end
  end

  // ---------------- stage 2: each candidate's score
  logic signed [FW-1:0] mx1 [L], mn1 [L], mx2 [L], mn2 [L];
  logic signed [FW+1:0] t_d1 [L], t_d2 [L], t_hi [L], t_lo [L], t_r [L];
  logic signed [FW+1:0] dlo_m, dhi_m;
  logic [RW-1:0]        r_now [L];

  always_comb begin
    dlo_m = (FW+2)'(tsel_r ? DELTA_LO_B : DELTA_LO) <<< msh;
    dhi_m = (FW+2)'(tsel_r ? DELTA_HI_B : DELTA_HI) <<< msh;
    for (int l = 0; l < L; l++) begin
      mx1[l] = f1[l][0]; mn1[l] = f1[l][0]; mx2[l] = f2[l][0]; mn2[l] = f2[l][0];
      for (int c = 1; c < 3; c++) begin
        if (f1[l][c] > mx1[l]) mx1[l] = f1[l][c];
        if (f1[l][c] < mn1[l]) mn1[l] = f1[l][c];
        if (f2[l][c] > mx2[l]) mx2[l] = f2[l][c];
        if (f2[l][c] < mn2[l]) mn2[l] = f2[l][c];
      end
      t_d1[l] = (FW+2)'(mx1[l]) - (FW+2)'(mn1[l]);
      t_d2[l] = (FW+2)'(mx2[l]) - (FW+2)'(mn2[l]);
      t_hi[l] = (FW+2)'(mx2[l]) - (FW+2)'(mn1[l]) - dhi_m;
      t_lo[l] = (FW+2)'(mx1[l]) - (FW+2)'(mn2[l]) + dlo_m;
      t_r[l]  = t_d1[l];
      if (t_d2[l] > t_r[l]) t_r[l] = t_d2[l];
      if (t_hi[l] > t_r[l]) t_r[l] = t_hi[l];
      if (t_lo[l] > t_r[l]) t_r[l] = t_lo[l];
      // t_r >= t_d1 >= 0
      r_now[l] = (t_r[l] > (FW+2)'(RMAX)) ? RMAX : t_r[l][RW-1:0];
    end
  end

  logic [L-1:0]         v2;
  logic [IDX_W-1:0]     idx2;
  logic [RW-1:0]        r2 [L];
  logic signed [FW:0]   sum1_2 [L], sum2_2 [L];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      v2   <= '0;
      idx2 <= '0;
      for (int l = 0; l < L; l++) begin
        r2[l]     <= '0;
        sum1_2[l] <= '0;
        sum2_2[l] <= '0;
      end
    end else begin
      v2   <= v1;
      idx2 <= idx1;
      for (int l = 0; l < L; l++) begin
        r2[l]     <= r_now[l];
        sum1_2[l] <= (FW+1)'(mx1[l]) + (FW+1)'(mn1[l]);
        sum2_2[l] <= (FW+1)'(mx2[l]) + (FW+1)'(mn2[l]);
      end
    end
  end

  // ---------------- stage 3: best and best rival, one pass in table order (see the header)
  // At candidate c: prefmin = least score of candidates 0 .. c-NEAR-1 (the delay line dl holds the
  // last NEAR+1 scores); a new best takes prefmin as its rival so far and restarts the rival of the
  // candidates after it, which counts only those more than NEAR entries past it.
  logic [RW-1:0]      dl [NEAR+1];
  logic [RW-1:0]      prefmin;
  logic [RW-1:0]      best_r, pre_riv, suf_riv;
  logic [IDX_W-1:0]   best_i;
  logic signed [FW:0] best_s1, best_s2;
  logic               fin;           // last candidates processed this cycle

  // the two lanes' updates, lane 0 then lane 1, as combinational steps
  logic [RW-1:0]      c_pref [L+1];
  logic [RW-1:0]      c_br [L+1], c_pre [L+1], c_suf [L+1];
  logic [IDX_W-1:0]   c_bi [L+1];
  logic signed [FW:0] c_s1 [L+1], c_s2 [L+1];
  logic [IDX_W-1:0]   c_idx [L];
  logic [RW-1:0]      old_r [L];     // score leaving the near window at each lane

  always_comb begin
    c_pref[0] = prefmin;
    c_br[0]   = best_r;
    c_pre[0]  = pre_riv;
    c_suf[0]  = suf_riv;
    c_bi[0]   = best_i;
    c_s1[0]   = best_s1;
    c_s2[0]   = best_s2;
    old_r[0]  = dl[NEAR];
    old_r[1]  = dl[NEAR - 1];
    for (int l = 0; l < L; l++) begin
      c_idx[l]    = idx2 + IDX_W'(l);
      c_pref[l+1] = c_pref[l];
      c_br[l+1]   = c_br[l];
      c_pre[l+1]  = c_pre[l];
      c_suf[l+1]  = c_suf[l];
      c_bi[l+1]   = c_bi[l];
      c_s1[l+1]   = c_s1[l];
      c_s2[l+1]   = c_s2[l];
      if (v2[l]) begin
        if (old_r[l] < c_pref[l]) c_pref[l+1] = old_r[l];
        if (r2[l] < c_br[l]) begin
          c_br[l+1]  = r2[l];
          c_bi[l+1]  = c_idx[l];
          c_s1[l+1]  = sum1_2[l];
          c_s2[l+1]  = sum2_2[l];
          c_pre[l+1] = c_pref[l+1];
          c_suf[l+1] = RMAX;
        end else if ({1'b0, c_idx[l]} > {1'b0, c_bi[l]} + (IDX_W+1)'(NEAR)) begin
          if (r2[l] < c_suf[l]) c_suf[l+1] = r2[l];
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i <= NEAR; i++) dl[i] <= RMAX;
      prefmin <= RMAX;
      best_r  <= RMAX;
      pre_riv <= RMAX;
      suf_riv <= RMAX;
      best_i  <= '0;
      best_s1 <= '0;
      best_s2 <= '0;
      fin     <= 1'b0;
    end else begin
      fin <= (v2 != '0) && (32'(idx2) + L >= ncand);
      if (start) begin
        for (int i = 0; i <= NEAR; i++) dl[i] <= RMAX;
        prefmin <= RMAX;
        best_r  <= RMAX;
        pre_riv <= RMAX;
        suf_riv <= RMAX;
        best_i  <= '0;
        best_s1 <= '0;
        best_s2 <= '0;
      end else if (v2 != '0) begin
        // lanes in order: lane 1 is the newer candidate
        dl[0] <= v2[1] ? r2[1] : RMAX;
        dl[1] <= r2[0];
        for (int i = 2; i <= NEAR; i++) dl[i] <= dl[i - 2];
        prefmin <= c_pref[L];
        best_r  <= c_br[L];
        pre_riv <= c_pre[L];
        suf_riv <= c_suf[L];
        best_i  <= c_bi[L];
        best_s1 <= c_s1[L];
        best_s2 <= c_s2[L];
      end
    end
  end

  // ---------------- result
  logic [RW-1:0]      riv;
  logic [RW-1:0]      mg;
  logic [RW+1:0]      r_q, mg_q, riv_q;
  logic [RW+1:0]      rtol;
  logic signed [FW+3:0] fq_w;
  logic [15:0]          dq_w;

  always_comb begin
    riv  = (pre_riv < suf_riv) ? pre_riv : suf_riv;
    mg   = riv - best_r;                         // riv >= best_r by construction
    r_q  = {2'b00, best_r} << (2'd2 - msh);
    mg_q = {2'b00, mg} << (2'd2 - msh);
    riv_q = {2'b00, riv} << (2'd2 - msh);
    case (msh)
      2'd0:    rtol = (RW+2)'(RTOL_Q1);
      2'd1:    rtol = (RW+2)'(RTOL_Q2);
      default: rtol = (RW+2)'(RTOL_Q4);
    endcase
    fq_w = (FW+4)'(best_s1) <<< (2'd2 - msh);
    dq_w = 16'(((FW+4)'(best_s2) - (FW+4)'(best_s1)) <<< (2'd2 - msh));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done    <= 1'b0;
      ok      <= 1'b0;
      f_q     <= '0;
      dstep_q <= '0;
      r_best  <= '0;
      margin  <= '0;
    end else begin
      done <= fin;
      if (fin) begin
        ok      <= (r_q <= rtol) && (mg_q >= (RW+2)'(MARGIN_Q)) && (tsel_r || riv_q > rtol);
        f_q     <= (fq_w < 0) ? 16'd0 : (fq_w > 22'sd65535) ? 16'hffff : fq_w[15:0];
        dstep_q <= dq_w;
        r_best  <= best_r;
        margin  <= mg;
      end
    end
  end
endmodule
