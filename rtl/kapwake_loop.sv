`timescale 1ns / 1ps

// Coarse and fine loops, band search and lock detector, updated once a burst on
// the capture edge. A run starts with a successive-approximation search of the
// coarse code (fine at mid-scale), or from the manual codes, and then the coarse
// code follows the count with a dead band of FCW and FCW + 1 while the fine
// accumulator steps bang-bang with a gain that halves on every reversal and,
// while locked, doubles on a run of steps the same way.
module kapwake_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       capture,
  input  logic       begin_run,
  input  logic       enable,
  input  logic       manual,
  input  logic       accepted,
  input  logic [4:0] fcw,
  input  logic [3:0] gain_acquire,
  input  logic [3:0] gain_restart,
  input  logic [7:0] ratio,
  input  logic [7:0] cpc,
  input  logic [6:0] manual_coarse,
  input  logic [8:0] manual_fine,
  input  logic [5:0] count,
  input  logic       early,
  output logic [6:0] coarse,
  output logic [8:0] fine,
  output logic [5:0] last,
  output logic [5:0] count_seen,
  output logic       locked,
  output logic       searching,
  output logic       failed
);

  localparam int LOCK_BURSTS = 4;
  localparam logic [3:0] LOCK_GAIN = 4'd3;         // one code
  localparam logic [3:0] BIG_GAIN = 4'd4;          // 2 codes: from here a run of three doubles
  localparam logic [4:0] LONG_RUN_FCW = 5'd18;     // and up to this FCW at any gain
  localparam logic [6:0] LOSS_EIGHTHS = 7'd64;     // run movement that drops locked, 8 codes
  localparam logic [6:0] LOSS_EIGHTHS_LOW = 7'd32; // 4 codes at FCW 15 and 16
  localparam logic [4:0] LOSS_LOW_FCW = 5'd16;

  typedef enum logic [1:0] {
    DECIDE_SLOW,  // count below the dead band
    DECIDE_UP,    // count FCW and late
    DECIDE_DOWN,  // count FCW and early, or FCW + 1
    DECIDE_FAST   // count above the dead band
  } decision_t;

  // The fine accumulator has 9 integer and 3 fraction bits, and the gain is
  // the exponent of a step in eighths of a code. A run is the bang-bang steps
  // since the last reversal: its length saturates at 3 and its movement, in
  // eighths of a code, at 127.
  typedef struct packed {
    logic [6:0]  coarse;
    logic [11:0] acc;
    logic [3:0]  gain;
    logic        begun;
    logic        has_direction;
    logic        last_down;
    logic        walking;
    logic [6:0]  trial;
    logic        bottom_check;
    logic        failed;
    logic        retry;
    logic [2:0]  lock_count;
    logic        lock_repeat;
    logic        locked;
    logic [1:0]  run_length;
    logic [6:0]  run_moved;
    logic [4:0]  fcw;
    logic [5:0]  last;
  } state_t;

  // reset: stopped, coarse 0 and fine at mid-scale
  localparam state_t STATE_RESET = {7'd0, 12'd2048, 4'd9, 1'b0, 1'b0, 1'b0, 1'b0, 7'd0, 1'b0,
                                    1'b0, 1'b0, 3'd0, 1'b0, 1'b0, 2'd0, 7'd0, 5'd24, 6'd23};

  typedef struct packed {
    logic       capture;
    logic       begin_run;
    logic       enable;
    logic       manual;
    logic       accepted;
    logic [4:0] fcw;
    logic [3:0] gain_acquire;
    logic [3:0] gain_restart;
    logic [7:0] ratio;
    logic [7:0] cpc;
    logic [6:0] manual_coarse;
    logic [8:0] manual_fine;
  } control_t;

  function automatic state_t search_start(input state_t s, input control_t c);
    state_t t;
    t               = s;
    t.coarse        = 7'h40;
    t.acc           = 12'd2048;
    t.trial         = 7'h40;
    t.gain          = c.gain_acquire;
    t.begun         = 1'b0;
    t.has_direction = 1'b0;
    t.walking       = 1'b0;
    t.run_length    = 2'd0;
    t.run_moved     = 7'd0;
    t.bottom_check  = 1'b0;
    t.failed        = 1'b0;
    t.retry         = 1'b0;
    t.lock_count    = 3'd0;
    t.locked        = 1'b0;
    search_start = t;
  endfunction

  // warm start from the manual codes
  function automatic state_t manual_start(input state_t s, input control_t c);
    state_t t;
    t               = s;
    t.coarse        = c.manual_coarse;
    t.acc           = {c.manual_fine, 3'b000};
    t.trial         = 7'd0;
    t.gain          = c.gain_restart;
    t.begun         = 1'b1;
    t.has_direction = 1'b0;
    t.walking       = 1'b0;
    t.run_length    = 2'd0;
    t.run_moved     = 7'd0;
    t.bottom_check  = 1'b0;
    t.failed        = 1'b0;
    t.retry         = 1'b0;
    t.lock_count    = 3'd0;
    t.locked        = 1'b0;
    manual_start = t;
  endfunction

  // one-count FCW change: coarse moves by CPC, saturating
  function automatic state_t fcw_step(input state_t s, input control_t c, input logic up);
    state_t     t;
    logic [8:0] raised;
    t      = s;
    raised = {2'b00, s.coarse} + {1'b0, c.cpc};
    if (up)
      t.coarse = raised > 9'd127 ? 7'd127 : raised[6:0];
    else
      t.coarse = {1'b0, c.cpc} > {1'b0, s.coarse} ? 7'd0 : s.coarse - c.cpc[6:0];
    t.gain          = c.gain_restart;
    t.begun         = 1'b1;
    t.has_direction = 1'b0;
    t.walking       = 1'b0;
    t.run_length    = 2'd0;
    t.run_moved     = 7'd0;
    t.lock_count    = 3'd0;
    t.locked        = 1'b0;
    fcw_step = t;
  endfunction

  // one successive-approximation step; the ring is fast when the decision is down
  function automatic state_t search_step(input state_t s, input control_t c,
                                         input decision_t d);
    state_t     t;
    logic [6:0] kept;
    t      = s;
    kept   = (d == DECIDE_FAST || d == DECIDE_DOWN) ? s.coarse & ~s.trial : s.coarse;
    t.trial  = s.trial >> 1;
    t.coarse = kept | (s.trial >> 1);
    if (s.trial[0]) begin
      t.gain          = c.gain_acquire;
      t.begun         = 1'b0;
      t.has_direction = 1'b0;
      t.walking       = 1'b0;
      t.run_length    = 2'd0;
      t.run_moved     = 7'd0;
      // 127 was the last trial and still slow; code 0 gets its own check next burst
      t.failed        = kept == 7'd127;
      t.bottom_check  = kept == 7'd0;
    end
    search_step = t;
  endfunction

  // dead-band coarse step or bang-bang fine step, with the lock count
  function automatic state_t track(input state_t s, input control_t c, input decision_t d);
    state_t      t;
    logic        down;
    logic        reverse;
    logic        same;
    logic [1:0]  run_needed;
    logic [3:0]  gain_step;
    logic [12:0] delta;
    logic [12:0] raised;
    logic        over;
    logic        under;
    logic        handover;
    logic [6:0]  moved_before;
    logic [6:0]  loss;
    logic [12:0] moved;
    t = s;

    down      = d == DECIDE_DOWN;
    reverse   = s.has_direction && down != s.last_down;
    same      = s.has_direction && !reverse;

    // Gain: halves on a reversal and, once locked, doubles on a run of two
    // steps up to the restart gain. The run must hold three from 2 codes up,
    // and at FCW 15 to 18, where a code is large against the noise.
    run_needed = (s.gain >= BIG_GAIN || s.fcw <= LONG_RUN_FCW) ? 2'd3 : 2'd2;
    if (reverse && s.gain != 4'd0)
      gain_step = s.gain - 4'd1;
    else if (s.locked && same && s.run_length >= run_needed && s.gain < c.gain_restart)
      gain_step = s.gain + 4'd1;
    else
      gain_step = s.gain;
    delta     = 13'd1 << gain_step;
    raised    = {1'b0, s.acc} + delta;
    over      = !down && raised[12];
    under     = down && delta > {1'b0, s.acc};
    handover  = (over && s.coarse != 7'd127) || (under && s.coarse != 7'd0);

    // lock count: bang-bang steps in the band of a code or less, with no
    // three in a row the same way
    if (d == DECIDE_SLOW || d == DECIDE_FAST) begin
      t.lock_count = 3'd0;
      t.locked     = 1'b0;
    end else if (gain_step > LOCK_GAIN || handover) begin
      t.lock_count = 3'd0;
    end else if (s.lock_count == 3'd0) begin
      t.lock_count  = 3'd1;
      t.lock_repeat = 1'b0;
    end else if (!reverse && s.lock_repeat) begin
      t.lock_count = 3'd2;
    end else begin
      t.lock_count  = s.lock_count == 3'(LOCK_BURSTS) ? s.lock_count : s.lock_count + 3'd1;
      t.lock_repeat = !reverse;
    end
    t.locked = t.locked || t.lock_count == 3'(LOCK_BURSTS);

    // movement of the run before this step, and the movement that drops
    // locked: a fine code moves the last edge about three times as far at
    // FCW 15 and 16
    moved_before = same ? s.run_moved : 7'd0;
    loss         = s.fcw <= LOSS_LOW_FCW ? LOSS_EIGHTHS_LOW : LOSS_EIGHTHS;
    moved        = {6'd0, moved_before} + delta;

    if (d == DECIDE_SLOW || d == DECIDE_FAST) begin
      // coarse step, fine holds
      if (d == DECIDE_SLOW && s.coarse != 7'd127)
        t.coarse = s.coarse + 7'd1;
      if (d == DECIDE_FAST && s.coarse != 7'd0)
        t.coarse = s.coarse - 7'd1;
      // A second coarse step in a row leaves the fine code far off (a jump or
      // a lost lock), so the fine loop starts again at twice the restart step.
      // The acquisition step of 64 codes would move the count out of the dead
      // band again.
      if (s.begun && t.coarse != s.coarse) begin
        t.gain          = (s.walking && c.gain_restart != 4'd9) ? c.gain_restart + 4'd1 : c.gain_restart;
        t.has_direction = 1'b0;
        t.walking       = 1'b1;
        t.run_length    = 2'd0;
        t.run_moved     = 7'd0;
      end
    end else if (handover && over) begin
      // top end: the step is dropped and one coarse step replaces RATIO fine
      // codes, which moves the ring, so locked falls
      t.coarse        = s.coarse + 7'd1;
      t.acc           = s.acc - {1'b0, c.ratio, 3'b000};
      t.gain          = c.gain_restart;
      t.has_direction = 1'b0;
      t.walking       = 1'b0;
      t.run_length    = 2'd0;
      t.run_moved     = 7'd0;
      t.begun         = 1'b1;
      t.lock_count    = 3'd0;
      t.locked        = 1'b0;
    end else if (handover) begin
      // bottom end, the mirror image
      t.coarse        = s.coarse - 7'd1;
      t.acc           = s.acc + {1'b0, c.ratio, 3'b000};
      t.gain          = c.gain_restart;
      t.has_direction = 1'b0;
      t.walking       = 1'b0;
      t.run_length    = 2'd0;
      t.run_moved     = 7'd0;
      t.begun         = 1'b1;
      t.lock_count    = 3'd0;
      t.locked        = 1'b0;
    end else begin
      // a run that goes on past the loss movement means the ring has moved
      if (same && moved_before >= loss) begin
        t.lock_count = 3'd0;
        t.locked     = 1'b0;
      end
      // bang-bang step, held at the ends of the last coarse code
      if (over)
        t.acc = 12'hfff;
      else if (under)
        t.acc = 12'd0;
      else if (down)
        t.acc = s.acc - delta[11:0];
      else
        t.acc = raised[11:0];
      t.run_length    = !same ? 2'd1 : s.run_length == 2'd3 ? 2'd3 : s.run_length + 2'd1;
      t.run_moved     = moved > 13'd127 ? 7'd127 : moved[6:0];
      t.gain          = gain_step;
      t.has_direction = 1'b1;
      t.walking       = 1'b0;
      t.last_down     = down;
      t.begun         = 1'b1;
    end
    track = t;
  endfunction

  // next state for one decision, from registered state only
  function automatic state_t advance(input state_t s, input control_t c, input decision_t d);
    state_t t;
    t = s;

    if (!c.enable) begin
      // stopped: codes held
      t.fcw          = c.fcw;
      t.trial        = 7'd0;
      t.bottom_check = 1'b0;
      t.lock_count   = 3'd0;
      t.locked       = 1'b0;
    end else if (c.begin_run) begin
      t.fcw = c.fcw;
      if (c.manual)
        t = manual_start(t, c);
      else
        t = search_start(t, c);
    end else if (c.capture) begin
      t.fcw = c.fcw;
      if (c.manual)
        t = manual_start(t, c);
      else if (s.failed) begin
        if (s.retry)
          t = search_start(t, c);
      end else if (c.fcw != s.fcw) begin
        if (s.trial != 7'd0 || s.bottom_check || (c.fcw != s.fcw + 5'd1 && c.fcw + 5'd1 != s.fcw))
          t = search_start(t, c);
        else
          t = fcw_step(t, c, c.fcw > s.fcw);
      end else if (s.trial != 7'd0)
        t = search_step(t, c, d);
      else if (s.bottom_check && (d == DECIDE_FAST || d == DECIDE_DOWN)) begin
        t.bottom_check = 1'b0;
        t.failed       = 1'b1;
      end else begin
        t              = track(t, c, d);
        t.bottom_check = 1'b0;
      end
    end

    // a failed calibration waits for the next accepted write
    if (c.enable && !c.begin_run && t.failed && c.accepted)
      t.retry = 1'b1;

    t.last = {1'b0, t.fcw} - 6'd1;
    advance = t;
  endfunction

  state_t   state_q;
  state_t   state_d;
  control_t control;
  state_t   candidate_slow;
  state_t   candidate_up;
  state_t   candidate_down;
  state_t   candidate_fast;
  logic     below;
  logic     at_fcw;
  logic     above_one;

  always_comb begin
    control.capture       = capture;
    control.begin_run     = begin_run;
    control.enable        = enable;
    control.manual        = manual;
    control.accepted      = accepted;
    control.fcw           = fcw;
    control.gain_acquire  = gain_acquire;
    control.gain_restart  = gain_restart;
    control.ratio         = ratio;
    control.cpc           = cpc;
    control.manual_coarse = manual_coarse;
    control.manual_fine   = manual_fine;
  end

  // Every candidate comes from registered state during the burst. The count,
  // which settles first, picks two of them, and early, which can come as
  // little as 4 ns before the capture edge, drives only the last multiplexer.
  assign candidate_slow = advance(state_q, control, DECIDE_SLOW);
  assign candidate_up   = advance(state_q, control, DECIDE_UP);
  assign candidate_down = advance(state_q, control, DECIDE_DOWN);
  assign candidate_fast = advance(state_q, control, DECIDE_FAST);

  // count against the dead band
  assign below     = count < {1'b0, state_q.fcw};
  assign at_fcw    = count == {1'b0, state_q.fcw};
  assign above_one = count == {1'b0, state_q.fcw} + 6'd1;

  kapwake_select #(
    .WIDTH ($bits(state_q))
  ) select (
    .slow      (candidate_slow),
    .up        (candidate_up),
    .down      (candidate_down),
    .fast      (candidate_fast),
    .below     (below),
    .at_fcw    (at_fcw),
    .above_one (above_one),
    .early     (early),
    .next      (state_d)
  );

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q    <= STATE_RESET;
      count_seen <= 6'd0;
    end else begin
      state_q <= state_d;
      if (capture)
        count_seen <= count;
    end
  end

  assign coarse    = state_q.coarse;
  assign fine      = state_q.acc[11:3];
  assign last      = state_q.last;
  assign locked    = state_q.locked;
  assign searching = state_q.trial != 7'd0;
  assign failed    = state_q.failed;

endmodule
