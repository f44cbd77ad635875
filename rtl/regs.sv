// regs: APB register block of flaxlock_ctrl (map and field meanings: docs/registers.md).
// APB3 subset: psel/penable/pwrite, paddr[3:0] (word addresses), pwdata/prdata[15:0], pready always
// high (no wait states). Runs on clk_ref. A write of CHANNEL with N in 12-14 sets run and starts an
// acquisition; any other N raises chan_bad (the sequencer raises fail) and is not stored.
module regs #(
  parameter int K        = 3,   // trk cells, 3-16 (BAND shows how many are on)
  parameter int ASSIST_K = 46   // reset of ASSIST: the decode's step is T_up x 46/256 (seq.sv):
                                // 12.7-29.9 MHz over the five corners and Kv where the decodes run,
                                // x1.36 inside sns_decode's 9.4-40.6 MHz at both ends, on the drift
                                // window 0.415-0.811 vref (docs/logic.md; failure note 250: 31 was
                                // sized for the wider 0.349-0.877 vref window)
) (
  input  logic        clk,
  input  logic        rst_n,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  // to the sequencer
  output logic        run,
  output logic        stby_req,
  output logic        start_req,    // one cycle: acquire (channel write, or run 0 -> 1)
  output logic        meas_req,     // one cycle: one decode only (test and characterisation)
  output logic        chan_bad,     // one cycle: a channel write outside 12-14
  output logic [1:0]  ch,           // N - 12
  output logic [1:0]  nsel,         // gm_pump's nsel for the channel, from the nsel table
  output logic [7:0]  assist_k,     // the decode's step as a fraction of T_up, units of 1/256
  output logic [9:0]  quiet_wake,
  // status in
  input  logic        lock,
  input  logic        lol,
  input  logic        fail,
  input  logic [2:0]  fail_cause,
  input  logic        trk_exh,
  input  logic        harm_ok,
  input  logic [3:0]  state,
  input  logic [15:0] fread,
  input  logic [15:0] dstep,
  input  logic [4:0]  b,
  input  logic [K-1:0] trk,
  input  logic [9:0]  dec_r,
  input  logic [9:0]  dec_margin,
  input  logic [1:0]  dec_msh,
  input  logic        dec_tsel,     // the last decode was the third window's (seq, failure note 150)
  input  logic        dec_ok,
  input  logic [15:0] acq_time,
  input  logic [7:0]  assist_cyc,   // the step's length from the last centring (cycles)
  input  logic [12:0] t_up,         // the last centring's T_up (cycles)
  input  logic [11:0] enables,
  input  logic        step_up,     // drift_trk stepped a cell on
  input  logic        step_dn      // drift_trk stepped a cell off
);
  localparam logic [15:0] ID = 16'hF1C2;   // flaxlock_ctrl, register map version 2 (ASSIST holds
                                           // the step's fraction of T_up; TUP; BAND counts trk)

  localparam logic [3:0] A_CTRL = 4'h0, A_CHAN = 4'h1, A_STAT = 4'h2, A_NSEL = 4'h3,
                         A_FREAD = 4'h4, A_BAND = 4'h5, A_DSTEP = 4'h6, A_ASSIST = 4'h7,
                         A_WAKEQ = 4'h8, A_DECST = 4'h9, A_ACQT = 4'hA, A_EN = 4'hB, A_DRIFT = 4'hC, A_TUP = 4'hD, A_SCR = 4'hE, A_ID = 4'hF;

  logic       wr;
  logic [5:0] nsel_tab;
  logic       lol_seen, lol_d;
  logic [3:0] n_wr;
  logic [15:0] scratch;
  logic [7:0]  n_up, n_dn;   // drift steps since the last acquisition start (saturating)   // bus check register: no function

  always_comb begin
    wr     = psel && penable && pwrite;
    pready = 1'b1;
    n_wr   = pwdata[3:0];
    case (ch)
      2'd0:    nsel = nsel_tab[1:0];
      2'd1:    nsel = nsel_tab[3:2];
      default: nsel = nsel_tab[5:4];
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run        <= 1'b0;
      stby_req   <= 1'b0;
      start_req  <= 1'b0;
      meas_req   <= 1'b0;
      chan_bad   <= 1'b0;
      ch         <= 2'd2;            // N = 14 until written
      nsel_tab   <= 6'b10_01_00;     // N = 12, 13, 14 -> nsel 0, 1, 2 (gm_pump's design table)
      assist_k   <= 8'(ASSIST_K);
      quiet_wake <= 10'd400;         // 1 us, as on acquisition, until the model shows fewer safe (W11)
      lol_seen   <= 1'b0;
      lol_d      <= 1'b0;
      scratch    <= 16'h0000;
      n_up       <= '0;
      n_dn       <= '0;
    end else begin
      if (start_req) begin
        n_up <= '0;
        n_dn <= '0;
      end else begin
        if (step_up && n_up != 8'hff) n_up <= n_up + 1'b1;
        if (step_dn && n_dn != 8'hff) n_dn <= n_dn + 1'b1;
      end
      start_req <= 1'b0;
      meas_req  <= 1'b0;
      chan_bad  <= 1'b0;
      lol_d     <= lol;
      if (lol && !lol_d) lol_seen <= 1'b1;
      if (wr) begin
        case (paddr)
          A_CTRL: begin
            run      <= pwdata[0];
            stby_req <= pwdata[1];
            if (pwdata[0] && !run) start_req <= 1'b1;
            if (pwdata[2] && !pwdata[0]) meas_req <= 1'b1;
          end
          A_CHAN: begin
            if (n_wr >= 4'd12 && n_wr <= 4'd14) begin
              ch        <= 2'(n_wr - 4'd12);
              run       <= 1'b1;
              start_req <= 1'b1;
            end else begin
              chan_bad <= 1'b1;
            end
          end
          A_STAT:   if (pwdata[5]) lol_seen <= 1'b0;
          A_NSEL:   nsel_tab <= pwdata[5:0];
          A_ASSIST: assist_k <= (pwdata[7:0] == 8'd0) ? 8'd1 : pwdata[7:0];
          A_WAKEQ:  quiet_wake <= (pwdata[9:0] < 10'd200) ? 10'd200 : pwdata[9:0];
          A_SCR:    scratch <= pwdata;
          default: ;
        endcase
      end
    end
  end

  // trk is a thermometer code (drift_trk: cells 0 .. n-1 on), so the count is the whole code
  logic [4:0] n_trk;
  always_comb begin
    n_trk = '0;
    for (int i = 0; i < K; i++) n_trk = n_trk + 5'(trk[i]);
  end

  function automatic logic [5:0] sat6(input logic [9:0] v);
    return (v > 10'd63) ? 6'd63 : v[5:0];
  endfunction

  always_comb begin
    prdata = 16'h0000;
    case (paddr)
      A_CTRL:   prdata = {14'd0, stby_req, run};
      A_CHAN:   prdata = {12'd0, 4'(ch) + 4'd12};
      A_STAT:   prdata = {1'b0, fail_cause, state, 1'b0, dec_ok, lol_seen, harm_ok, trk_exh, fail, lol, lock};
      A_NSEL:   prdata = {10'd0, nsel_tab};
      A_FREAD:  prdata = fread;
      A_BAND:   prdata = {3'd0, n_trk, 3'd0, b};
      A_DSTEP:  prdata = dstep;
      A_ASSIST: prdata = {assist_cyc, assist_k};
      A_WAKEQ:  prdata = {6'd0, quiet_wake};
      A_DECST:  prdata = {dec_tsel, dec_ok, dec_msh, sat6(dec_margin), sat6(dec_r)};
      A_ACQT:   prdata = acq_time;
      A_EN:     prdata = {4'd0, enables};
      A_DRIFT:  prdata = {n_dn, n_up};
      A_TUP:    prdata = {3'd0, t_up};
      A_SCR:    prdata = scratch;
      A_ID:     prdata = ID;
      default:  prdata = 16'h0000;
    endcase
  end
endmodule
