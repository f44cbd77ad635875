// flaxlock_pkg: constants and small functions shared by flaxlock_ctrl's modules.
// Units (flaxlock architecture, Logic): a window tick every 16 clk_ref cycles (40 ns, one ref25
// period, in which 375/400/425 MHz run exactly 15/16/17 cycles); alias counts over a 320 ns coarse
// window read one count per 3.125 MHz; frequencies are carried in FQ units of 3.125/8 MHz
// (0.390625 MHz), so that N x 400 MHz = N x 1024 FQ and 12 GHz fits 16 bits.
package flaxlock_pkg;

  // sequencer states, as read in the status register (4 bits)
  typedef enum logic [3:0] {
    ST_OFF    = 4'd0,   // everything off
    ST_BIAS   = 4'd1,   // cgm_bias and ldo settling
    ST_MULT   = 4'd2,   // multipliers locking, vctrl centred (C1)
    ST_DEC    = 4'd3,   // coarse decode: two windows across the assist step
    ST_BAND   = 4'd4,   // band set (secant)
    ST_FLL    = 4'd5,   // fine FLL
    ST_DET    = 4'd6,   // detector on with boost, waiting for the lock proof (C5)
    ST_LOCKED = 4'd7,   // locked, tracking loop and multipliers off
    ST_STBY   = 4'd8,   // standby (R7)
    ST_WAKE   = 4'd9,   // wake: detector alone, lol masked
    ST_FAIL   = 4'd10,  // fail: loop held
    ST_MDONE  = 4'd11   // one-off measurement done (register command)
  } state_t;

  // fail causes (status register)
  typedef enum logic [2:0] {
    FC_NONE   = 3'd0,
    FC_RANGE  = 3'd1,   // channel request outside 12-14
    FC_REACH  = 3'd2,   // no band reaches the target
    FC_MULT   = 3'd3,   // a multiplier never reported lock
    FC_CENTRE = 3'd4,   // vc_lo/vc_hi never came while centring
    FC_DECODE = 3'd5,   // decode ambiguous at the longest window
    FC_FLL    = 3'd6,   // FLL did not converge
    FC_ACQ    = 3'd7    // acquisition retried too often without lock
  } fail_t;

  // Expected alias counts per 40 ns window at lock, index N - 12 (flaxlock architecture,
  // Frequency plan: N=12 (75, 125), N=13 (50, 100), N=14 (25, 75) MHz at 375, 425 MHz).
  function automatic logic [2:0] exp375(input logic [1:0] ch);
    case (ch)
      2'd0: exp375 = 3'd3;
      2'd1: exp375 = 3'd2;
      default: exp375 = 3'd1;
    endcase
  endfunction

  function automatic logic [2:0] exp425(input logic [1:0] ch);
    case (ch)
      2'd0: exp425 = 3'd5;
      2'd1: exp425 = 3'd4;
      default: exp425 = 3'd3;
    endcase
  endfunction

endpackage
