// fll: fine frequency-locked loop after the band is set (flaxlock architecture, Logic: FLL to
// |df| <= 3 MHz within about 1 us). It drives the assist currents (fll_up/fll_dn) in pulses whose
// length follows the frequency error through the assist step that the last decode measured:
//     pulse = |df| x assist_cyc / dstep      (dstep: frequency moved by assist_cyc cycles of assist)
// The first pulse uses the decode's error f_t - f. Each later one measures the error on the
// continuous alias counters over M windows of 40 ns (M = 4, 8, 16): near the channel the 375 MHz
// alias falls and the 425 MHz alias rises with f (N=12: 75/125, N=13: 50/100, N=14: 25/75 MHz,
// at least 25 MHz from a fold), so
//     e = (n425 - M E425) - (n375 - M E375) = 2 (f - f_t) M 40 ns   counts,
// f - f_t = e x 12.5/M MHz. Because the counters never restart, each reading is good to one count
// per counter whatever M; M grows as the error shrinks. Done when at M = 16 (640 ns) |e| <= DONE_E
// = 2: |f - f_t| < (2 + 2) x 12.5/16 = 3.1 MHz, inside the handover's 5 MHz (design review R8).
// With done at |e| <= 1, a ring 0.8-1.2 MHz off read +2 on a window phase that repeats, the pulse
// for 2 counts (1.56 MHz) took it to the mirror error, read -2, and so on: a limit cycle that only
// the counts' slow drift left, 0.7 us an evaluation, up to twelve and fail (failure note 281).
module fll #(
  parameter int MAX_ITER  = 12,    // measurements before giving up (about 5 us)
  parameter int MAX_PULSE = 1023,  // longest assist pulse, cycles: about 2.6 us, past any band's half step
  parameter int DONE_E    = 2,     // counts: done at M = 16 when |e| <= DONE_E (3.1 MHz; failure note 281)
  parameter int CNT_W     = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic signed [16:0] delta0_q,  // f_t - f from the decode, FQ units
  input  logic [15:0]      dstep_q,     // assist step read by the decode, FQ units
  input  logic [7:0]       assist_cyc,  // assist step length, clk_ref cycles
  input  logic [1:0]       ch,          // N - 12
  input  logic             tick,        // 40 ns window tick
  input  logic [CNT_W-1:0] c375,        // continuous counts, clk_ref domain
  input  logic [CNT_W-1:0] c425,
  output logic             fll_up,
  output logic             fll_dn,
  output logic             done,        // one cycle: converged
  output logic             err          // one cycle: not converged in MAX_ITER
);
  import flaxlock_pkg::*;

  typedef enum logic [2:0] {F_IDLE, F_DIV, F_PULSE, F_ALIGN, F_MEAS, F_EVAL} fst_t;
  fst_t st;

  logic signed [16:0] delta;      // frequency error to correct, FQ units
  logic [9:0]         pulse_cnt;
  logic [4:0]         m;          // windows per measurement: 4, 8, 16
  logic [4:0]         mcnt;
  logic [3:0]         iter;
  logic [CNT_W-1:0]   s375, s425;

  // pulse length
  logic        dv_start, dv_done;
  logic [20:0] dv_num, dv_quo;
  logic [15:0] dv_den;
  logic [11:0] adelta;
  div_u #(.NW(21), .DW(16)) u_div (
    .clk, .rst_n, .start(dv_start), .num(dv_num), .den(dv_den), .done(dv_done), .quo(dv_quo)
  );
  always_comb begin
    adelta = delta[16] ? ((-delta > 17'sd4095) ? 12'd4095 : 12'(-delta))
                       : ((delta > 17'sd4095) ? 12'd4095 : 12'(delta));
    dv_den = (dstep_q[15] || dstep_q == 16'd0) ? 16'd1 : dstep_q;
    dv_num = 21'(adelta * assist_cyc) + 21'(dv_den >> 1);
  end

  // error over the last measurement
  logic signed [CNT_W:0] e375, e425, e;
  logic [CNT_W-1:0]      d375, d425;
  logic [7:0]            x375, x425;
  logic [CNT_W:0]        ae;
  always_comb begin
    d375 = c375 - s375;
    d425 = c425 - s425;
    x375 = 8'(m) * 8'(exp375(ch));
    x425 = 8'(m) * 8'(exp425(ch));
    e375 = $signed({1'b0, d375}) - $signed({3'b000, x375});
    e425 = $signed({1'b0, d425}) - $signed({3'b000, x425});
    e    = e425 - e375;
    ae   = e[CNT_W] ? (CNT_W+1)'(-e) : (CNT_W+1)'(e);
  end

  logic signed [16:0] delta_meas;   // f_t - f = -e x 32/M FQ units
  always_comb begin
    case (m)
      5'd4:    delta_meas = -(17'(e) <<< 3);
      5'd8:    delta_meas = -(17'(e) <<< 2);
      default: delta_meas = -(17'(e) <<< 1);
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= F_IDLE;
      delta     <= '0;
      pulse_cnt <= '0;
      m         <= 5'd4;
      mcnt      <= '0;
      iter      <= '0;
      s375      <= '0;
      s425      <= '0;
      fll_up    <= 1'b0;
      fll_dn    <= 1'b0;
      done      <= 1'b0;
      err       <= 1'b0;
      dv_start  <= 1'b0;
    end else begin
      done     <= 1'b0;
      err      <= 1'b0;
      dv_start <= 1'b0;
      case (st)
        F_IDLE: if (start) begin
          delta    <= delta0_q;
          m        <= 5'd4;
          iter     <= '0;
          dv_start <= 1'b1;
          st       <= F_DIV;
        end
        F_DIV: if (dv_done) begin
          pulse_cnt <= (dv_quo > 21'(MAX_PULSE)) ? 10'(MAX_PULSE) : dv_quo[9:0];
          if (dv_quo != 21'd0) begin
            fll_up <= !delta[16];
            fll_dn <= delta[16];
            st     <= F_PULSE;
          end else begin
            st <= F_ALIGN;
          end
        end
        F_PULSE: begin
          if (pulse_cnt <= 10'd1) begin
            fll_up <= 1'b0;
            fll_dn <= 1'b0;
            st     <= F_ALIGN;
          end
          pulse_cnt <= pulse_cnt - 1'b1;
        end
        F_ALIGN: if (tick) begin
          s375 <= c375;
          s425 <= c425;
          mcnt <= '0;
          st   <= F_MEAS;
        end
        F_MEAS: if (tick) begin
          mcnt <= mcnt + 1'b1;
          if (mcnt + 1'b1 == m) st <= F_EVAL;
        end
        F_EVAL: begin
          iter <= iter + 1'b1;
          if (m == 5'd16 && ae <= (CNT_W+1)'(DONE_E)) begin
            done <= 1'b1;
            st   <= F_IDLE;
          end else if (iter == 4'(MAX_ITER - 1)) begin
            err <= 1'b1;
            st  <= F_IDLE;
          end else if (ae <= (CNT_W+1)'(1)) begin
            m  <= 5'd16;                 // small error: the final, longest look, no pulse
            st <= F_ALIGN;
          end else begin
            delta    <= delta_meas;
            if (ae <= (CNT_W+1)'(4) && m != 5'd16) m <= m << 1;
            dv_start <= 1'b1;
            st       <= F_DIV;
          end
        end
        default: st <= F_IDLE;
      endcase
    end
  end
endmodule
