// band_set: coarse band choice by secant on decodes (flaxlock architecture, Logic; rule C1 of the
// logic page: every decode is taken with vctrl centred and trk at mid-travel, so a decode reads the
// band's middle). It aims at the band whose middle is nearest the target f_t:
//  - first decode (f of band b): settled if |f_t - f| <= SETTLE1_Q (half the least band step);
//    else the next band is b + round((f_t - f) / S), at least one band, S the nominal band step
//    for the channel and the direction (S_UP_*, S_DN_* below: a secant on the nominal step);
//  - each later decode: the secant through the last two decodes,
//        b_est = b + round((f_t - f) (b - b_prev) / (f - f_prev)),  clamped to 0..31,
//    settled on b when b_est = b; on the nearer of the two when b_est returns to b_prev or after
//    MAX_IT steps; settled on b_est without another decode when it is one band from b, its middle
//    taken as f +- the measured band step (f - f_prev) / (b - b_prev) (the FLL closes the rest);
//    otherwise b_est is decoded next.
// A band curve read against its sense (f falling with b) or a repeated band stops on the nearer
// decode. An end band (0 or 31) whose middle is more than REACH_Q from the target: unreach, the
// sequencer raises fail. f_sel is the chosen band's middle (decoded, or predicted as above).
module band_set #(
  // The first step's nominal band step S, FQ units, by channel and direction. The first decode is
  // on the channel's start band (seq.sv's BAND0: 10/15/19), up to 7 bands from the channel's band:
  // above it on a fast ring (ff), where the bands between lie 81-121 MHz apart, below it on a slow
  // one (ss), 62-95 MHz apart. Up: ss_cold's mean band step between BAND0 and the channel's band,
  // so that the slowest start (ss_cold, whose centring is the longest) reads the channel's band at
  // its second decode; down: the middle of the range of S that takes every start to the channel's
  // band in two decodes. Ranges (in brackets) on the acquisition blocks' band tables at tt, ss_hot,
  // ss_cold and ff_hot (ff_hot's scaled for ff_cold), each read 15 MHz off either way. One S of
  // 72 MHz for all overshot by up to 2 bands and a third decode followed (failure note 306).
  parameter int S_UP_N12  = 159,  // 62 MHz (two decodes for 62-69 MHz)
  parameter int S_UP_N13  = 189,  // 74 MHz (66-77)
  parameter int S_UP_N14  = 223,  // 87 MHz (86-94)
  parameter int S_DN_N12  = 238,  // 93 MHz (77-109)
  parameter int S_DN_N13  = 276,  // 108 MHz (89-127)
  parameter int S_DN_N14  = 317,  // 124 MHz (102-147)
  parameter int SETTLE1_Q = 57,   // FQ units: 22 MHz, half the least band step: the first band is the nearest
  parameter int MAX_IT    = 5,    // secant steps; the band curve is smooth and monotone
  parameter int REACH_Q   = 256   // FQ units: 100 MHz, what the drift window (0.185-0.465 V) at
                                  // Kv >= 0.75 GHz/V reaches either side of an end band's middle
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,     // a decode f_cur of band b_cur is ready
  input  logic        first,     // with start: first decode of this acquisition
  input  logic [4:0]  b_cur,
  input  logic [15:0] f_cur,     // FQ units
  input  logic [15:0] f_t,       // target, FQ units (N x 1024)
  output logic        done,      // one cycle
  output logic        settled,   // with done: band chosen (b_next), no more decodes
  output logic        unreach,   // with done and settled: no band reaches the target
  output logic [4:0]  b_next,    // with done: band to set (and to decode, unless settled)
  output logic [15:0] f_sel      // with done and settled: middle of b_next, FQ units
);
  typedef enum logic [1:0] {B_IDLE, B_DIV, B_OUT, B_SLOPE} bst_t;
  typedef enum logic [1:0] {M_NOM, M_SEC, M_SLOPE} mode_t;
  bst_t  st;
  mode_t mode;              // what the divider computes

  logic        pv;          // a previous decode of this acquisition exists
  logic [4:0]  b_prev;
  logic [15:0] f_prev;
  logic [2:0]  it;
  logic [4:0]  b_keep;      // B_SLOPE: the band chosen

  logic signed [16:0] d_cur, d_prev, df;
  logic signed [5:0]  db;
  logic [16:0]        ad_cur, ad_prev, adf;
  logic [4:0]         adb;
  logic               prev_nearer;

  always_comb begin
    d_cur   = $signed({1'b0, f_t}) - $signed({1'b0, f_cur});
    d_prev  = $signed({1'b0, f_t}) - $signed({1'b0, f_prev});
    df      = $signed({1'b0, f_cur}) - $signed({1'b0, f_prev});
    db      = $signed({1'b0, b_cur}) - $signed({1'b0, b_prev});
    ad_cur  = d_cur[16] ? 17'(-d_cur) : 17'(d_cur);
    ad_prev = d_prev[16] ? 17'(-d_prev) : 17'(d_prev);
    adf     = df[16] ? 17'(-df) : 17'(df);
    adb     = db[5] ? 5'(-db) : 5'(db);
    prev_nearer = ad_prev < ad_cur;
  end

  // the first step's nominal band step: f_t = N x 1024 FQ, so f_t[11:10] = N - 12; down when the
  // read lies above the target
  logic [8:0] s_nom;
  always_comb begin
    case (f_t[11:10])
      2'd0:    s_nom = d_cur[16] ? 9'(S_DN_N12) : 9'(S_UP_N12);
      2'd1:    s_nom = d_cur[16] ? 9'(S_DN_N13) : 9'(S_UP_N13);
      default: s_nom = d_cur[16] ? 9'(S_DN_N14) : 9'(S_UP_N14);
    endcase
  end

  // one divider, rounding by num = 2a + b, den = 2b: nominal step, secant step, band step
  logic        dv_start, dv_done;
  logic [22:0] dv_num, dv_quo;
  logic [17:0] dv_den;
  div_u #(.NW(23), .DW(18)) u_div (
    .clk, .rst_n, .start(dv_start), .num(dv_num), .den(dv_den), .done(dv_done), .quo(dv_quo)
  );
  mode_t mode_nx;
  always_comb begin
    mode_nx = mode_t'((first || !pv) ? M_NOM : M_SEC);   // taken at start; the divider reads num a cycle later
    case (mode)
      M_NOM: begin
        dv_num = 23'({ad_cur, 1'b0}) + 23'(s_nom);
        dv_den = 18'({s_nom, 1'b0});
      end
      M_SEC: begin
        dv_num = 23'((ad_cur * adb) << 1) + 23'(adf);
        dv_den = {adf, 1'b0};
      end
      default: begin
        dv_num = 23'({adf, 1'b0}) + 23'(adb);
        dv_den = 18'({adb, 1'b0});
      end
    endcase
  end

  function automatic logic [4:0] clamp_b(input logic signed [23:0] v);
    if (v < 0) return 5'd0;
    if (v > 24'sd31) return 5'd31;
    return v[4:0];
  endfunction

  function automatic logic at_end(input logic [4:0] bb);
    return (bb == 5'd0) || (bb == 5'd31);
  endfunction

  logic signed [23:0] b_est_w;
  logic [4:0]         b_est;
  logic [22:0]        stp;
  logic [4:0]         bdist;    // |b_est - b_cur|
  always_comb begin
    stp     = (mode == M_NOM && dv_quo == 23'd0) ? 23'd1 : dv_quo;   // the nominal step moves at least one band
    b_est_w = d_cur[16] ? ($signed({19'd0, b_cur}) - $signed({1'b0, stp}))
                        : ($signed({19'd0, b_cur}) + $signed({1'b0, stp}));
    b_est   = clamp_b(b_est_w);
    bdist    = (b_est > b_cur) ? (b_est - b_cur) : (b_cur - b_est);
  end

  // B_SLOPE: predicted middle of b_keep, one band from b_cur
  logic signed [17:0] f_pred;
  logic [16:0]        ad_pred;
  always_comb begin
    f_pred  = (b_keep > b_cur) ? ($signed({2'b00, f_cur}) + $signed({1'b0, dv_quo[16:0]}))
                               : ($signed({2'b00, f_cur}) - $signed({1'b0, dv_quo[16:0]}));
    ad_pred = (f_pred > $signed({2'b00, f_t})) ? 17'(f_pred - $signed({2'b00, f_t}))
                                               : 17'($signed({2'b00, f_t}) - f_pred);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st       <= B_IDLE;
      mode     <= M_NOM;
      pv       <= 1'b0;
      b_prev   <= '0;
      f_prev   <= '0;
      it       <= '0;
      b_keep   <= '0;
      done     <= 1'b0;
      settled  <= 1'b0;
      unreach  <= 1'b0;
      b_next   <= '0;
      f_sel    <= '0;
      dv_start <= 1'b0;
    end else begin
      done     <= 1'b0;
      dv_start <= 1'b0;
      case (st)
        B_IDLE: if (start) begin
          mode <= mode_nx;
          if (first || !pv) begin
            pv <= 1'b1;
            it <= '0;
            if (ad_cur <= 17'(SETTLE1_Q)) begin
              done    <= 1'b1;
              settled <= 1'b1;
              unreach <= 1'b0;
              b_next  <= b_cur;
              f_sel   <= f_cur;
            end else begin
              dv_start <= 1'b1;
              st       <= B_DIV;
            end
          end else if (db == 6'sd0 || df == 17'sd0 || (db[5] != df[16])) begin
            // no usable slope: keep the nearer
            done    <= 1'b1;
            settled <= 1'b1;
            b_next  <= prev_nearer ? b_prev : b_cur;
            f_sel   <= prev_nearer ? f_prev : f_cur;
            unreach <= at_end(prev_nearer ? b_prev : b_cur) &&
                       ((prev_nearer ? ad_prev : ad_cur) > 17'(REACH_Q));
          end else begin
            dv_start <= 1'b1;
            st       <= B_DIV;
          end
        end
        B_DIV: if (dv_done) st <= B_OUT;
        B_OUT: begin
          st <= B_IDLE;
          if (b_est == b_cur) begin
            // the secant keeps this band, or an end band stops the nominal step
            done    <= 1'b1;
            settled <= 1'b1;
            b_next  <= b_cur;
            f_sel   <= f_cur;
            unreach <= at_end(b_cur) && (ad_cur > 17'(REACH_Q));
          end else if (mode == M_SEC && (b_est == b_prev || it == 3'(MAX_IT))) begin
            done    <= 1'b1;
            settled <= 1'b1;
            b_next  <= prev_nearer ? b_prev : b_cur;
            f_sel   <= prev_nearer ? f_prev : f_cur;
            unreach <= at_end(prev_nearer ? b_prev : b_cur) &&
                       ((prev_nearer ? ad_prev : ad_cur) > 17'(REACH_Q));
          end else if (mode == M_SEC && bdist == 5'd1) begin
            // one band on: its middle from the measured band step, no decode
            b_keep   <= b_est;
            mode     <= M_SLOPE;
            dv_start <= 1'b1;
            st       <= B_SLOPE;
          end else begin
            done    <= 1'b1;
            settled <= 1'b0;
            unreach <= 1'b0;
            b_next  <= b_est;
            b_prev  <= b_cur;
            f_prev  <= f_cur;
            it      <= (mode == M_NOM) ? 3'd0 : it + 1'b1;
          end
        end
        B_SLOPE: if (dv_done) begin
          st      <= B_IDLE;
          done    <= 1'b1;
          settled <= 1'b1;
          b_next  <= b_keep;
          f_sel   <= (f_pred < 0) ? 16'd0 : f_pred[15:0];
          unreach <= at_end(b_keep) && (ad_pred > 17'(REACH_Q));
        end
        default: st <= B_IDLE;
      endcase
    end
  end
endmodule
