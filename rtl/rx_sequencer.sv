module rx_sequencer (
  input  logic              wclk,
  input  logic              rst_n,

  input  logic              start,
  input  logic              manual,
  input  logic              restart,
  input  logic              mission_lms,
  input  logic [15:0]       reset_words,
  input  logic [15:0]       sweep_words,
  input  logic [15:0]       coarse_words,
  input  logic [15:0]       final_words,
  input  logic [12:0]       timeout_reset,
  input  logic [12:0]       timeout_cal,
  input  logic [12:0]       timeout_sweep,
  input  logic [12:0]       timeout_eye,
  input  logic [12:0]       timeout_final,
  input  logic [12:0]       timeout_lock,

  input  logic              cal_done,
  input  logic [3:0]        cal_fail_mask,
  input  logic              eye_done,
  input  logic signed [7:0] eye_edge,
  input  logic              level_settled,
  input  logic              locked,
  input  logic [5:0]        gain,
  input  logic signed [5:0] h1,
  input  logic signed [5:0] h2,
  input  logic [6:0]        level_one,
  input  logic [6:0]        level_zero,
  input  logic              loss_window,
  input  logic              loss,

  output logic [3:0]        state,
  output logic [2:0]        cause,
  output logic [3:0]        failed_slicers,
  output logic [2:0]        boost,
  output logic              path_live,
  output logic              cal_start,
  output logic              cal_run,
  output logic              lms_init,
  output logic              lms_restore,
  output logic              lms_adapt,
  output logic              lms_coarse,
  output logic              eye_start,
  output logic              eye_run,
  output logic              mission,
  output logic              frozen,
  output logic [5:0]        restore_gain,
  output logic signed [5:0] restore_h1,
  output logic signed [5:0] restore_h2,
  output logic [6:0]        restore_level_one,
  output logic [6:0]        restore_level_zero,
  output logic [7:0]        code_edges [8]
);

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    RESET   = 4'd1,
    CAL     = 4'd2,
    SWEEP   = 4'd3,
    EYE     = 4'd4,
    FINAL   = 4'd5,
    LOCK    = 4'd6,
    MISSION = 4'd7,
    FAILED  = 4'd8
  } state_t;

  // failure causes
  localparam logic [2:0] CAUSE_NONE          = 3'd0;
  localparam logic [2:0] CAUSE_CAL_RANGE     = 3'd1;
  localparam logic [2:0] CAUSE_RESET_TIMEOUT = 3'd2;
  localparam logic [2:0] CAUSE_CAL_TIMEOUT   = 3'd3;
  localparam logic [2:0] CAUSE_SWEEP_TIMEOUT = 3'd4;
  localparam logic [2:0] CAUSE_EYE_TIMEOUT   = 3'd5;
  localparam logic [2:0] CAUSE_FINAL_TIMEOUT = 3'd6;
  localparam logic [2:0] CAUSE_LOCK_TIMEOUT  = 3'd7;

  state_t      current, next;
  logic        enter, running, timed_out, better, failed_live, first, record;
  logic [2:0]  code, best_code;
  logic [12:0] timeout;
  logic [15:0] length;

  // phase counts, each loaded when its phase starts
  logic [15:0] remaining;
  logic [15:0] coarse_left;
  logic [12:0] timer;
  logic [3:0]  tick;

  logic signed [7:0] best_edge;
  logic [5:0]        best_gain;
  logic signed [5:0] best_h1, best_h2;
  logic [6:0]        best_one, best_zero;

  assign state     = current;
  // a failure before the sweep leaves the path muted, whatever ran before the restart
  assign path_live = (current >= SWEEP && current <= MISSION) || (current == FAILED && failed_live);
  assign mission   = current == MISSION;

  assign cal_start   = current == CAL && first;
  assign cal_run     = current == CAL;
  assign lms_init    = (current == RESET && first) || (current == SWEEP && first && code == 3'd0);
  assign lms_restore = current == FINAL && first;
  assign eye_start   = current == EYE && first;
  assign eye_run     = current == EYE;
  assign lms_adapt   = current == SWEEP || current == FINAL || current == LOCK || (current == MISSION && mission_lms && !frozen);
  assign lms_coarse  = current == SWEEP && coarse_left != 16'd0;

  // the failed state holds the code it failed at
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      boost <= '0;
    else if (current == FINAL || current == LOCK || current == MISSION)
      boost <= best_code;
    else if (current == SWEEP || current == EYE)
      boost <= code;
    else if (current != FAILED)
      boost <= '0;
  end

  assign restore_gain       = best_gain;
  assign restore_h1         = best_h1;
  assign restore_h2         = best_h2;
  assign restore_level_one  = best_one;
  assign restore_level_zero = best_zero;

  for (genvar c = 0; c < 8; c++) begin : edges
    logic signed [7:0] edge_reg;
    always_ff @(posedge wclk or negedge rst_n) begin
      if (!rst_n)
        edge_reg <= '0;
      else if (record && code == 3'(c))
        edge_reg <= eye_edge;
    end
    assign code_edges[c] = edge_reg;
  end

  // the first code always counts, later ones only when strictly better
  assign better = code == 3'd0 || eye_edge > best_edge;

  // time-outs count units of 16 words and are taken when their state starts; 0 disables
  always_comb begin
    case (next)
      RESET:   timeout = timeout_reset;
      CAL:     timeout = timeout_cal;
      SWEEP:   timeout = timeout_sweep;
      EYE:     timeout = timeout_eye;
      FINAL:   timeout = timeout_final;
      LOCK:    timeout = timeout_lock;
      default: timeout = '0;
    endcase
  end

  always_comb begin
    case (next)
      RESET:   length = reset_words;
      SWEEP:   length = sweep_words;
      default: length = final_words;
    endcase
  end

  assign timed_out = timer == 13'd1 && tick == 4'hf;
  assign running   = start && !manual && !restart && current != IDLE;
  assign record    = running && !timed_out && current == EYE && eye_done;

  always_comb begin
    next = current;
    if (!start || manual)
      next = IDLE;
    else if (restart || current == IDLE)
      next = RESET;
    else if (timed_out)
      next = FAILED;
    else
      case (current)
        RESET:   if (remaining == 16'd0) next = CAL;
        CAL:
          if (cal_done && !first) begin
            if (cal_fail_mask != 4'd0)
              next = FAILED;
            else
              next = SWEEP;
          end
        SWEEP:   if (remaining[15:1] == 15'd0) next = EYE;
        EYE:
          if (eye_done) begin
            if (code == 3'd7)
              next = FINAL;
            else
              next = SWEEP;
          end
        FINAL:   if (remaining[15:1] == 15'd0 && level_settled) next = LOCK;
        LOCK:    if (locked) next = MISSION;
        default: ;
      endcase
  end

  assign enter = next != current || (start && !manual && restart);

  always_ff @(posedge wclk) begin
    if (enter) begin
      first       <= 1'b1;
      remaining   <= length;
      coarse_left <= coarse_words;
      timer       <= timeout;
      tick        <= '0;
    end else begin
      first <= 1'b0;
      tick  <= tick + 4'd1;
      if (remaining != 16'd0)
        remaining <= remaining - 16'd1;
      if (coarse_left != 16'd0)
        coarse_left <= coarse_left - 16'd1;
      if (tick == 4'hf && timer != 13'd0)
        timer <= timer - 13'd1;
    end
  end

  // the code and the best record so far are loaded before they are read
  always_ff @(posedge wclk) begin
    if (next == RESET && enter)
      code <= '0;
    else if (record) begin
      if (code != 3'd7)
        code <= code + 3'd1;
      if (better) begin
        best_code <= code;
        best_edge <= eye_edge;
        best_gain <= gain;
        best_h1   <= h1;
        best_h2   <= h2;
        best_one  <= level_one;
        best_zero <= level_zero;
      end
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      current        <= IDLE;
      cause          <= CAUSE_NONE;
      failed_slicers <= '0;
      failed_live    <= 1'b0;
    end else begin
      current <= next;
      if (next == RESET && enter) begin
        cause          <= CAUSE_NONE;
        failed_slicers <= '0;
        failed_live    <= 1'b0;
      end else if (running && timed_out) begin
        failed_live <= current >= SWEEP;
        case (current)
          RESET:   cause <= CAUSE_RESET_TIMEOUT;
          CAL:     cause <= CAUSE_CAL_TIMEOUT;
          SWEEP:   cause <= CAUSE_SWEEP_TIMEOUT;
          EYE:     cause <= CAUSE_EYE_TIMEOUT;
          FINAL:   cause <= CAUSE_FINAL_TIMEOUT;
          default: cause <= CAUSE_LOCK_TIMEOUT;
        endcase
      end else if (running && current == CAL && next == FAILED) begin
        cause          <= CAUSE_CAL_RANGE;
        failed_slicers <= cal_fail_mask;
        failed_live    <= 1'b0;
      end
    end
  end

  // loss of signal in mission mode: the loops hold their codes until the signal and the lock are back
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      frozen <= 1'b0;
    else if (current != MISSION || !start || manual || restart)
      frozen <= 1'b0;
    else if (loss_window && loss)
      frozen <= 1'b1;
    else if (!loss && locked)
      frozen <= 1'b0;
  end

endmodule
