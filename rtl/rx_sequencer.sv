module rx_sequencer (
  input  logic              wclk,
  input  logic              rst_n,

  input  logic              start,
  input  logic              manual,
  input  logic              restart,
  input  logic              mission_lms,
  input  logic [15:0]       reset_words,
  input  logic [19:0]       sweep_words,
  input  logic [19:0]       coarse_words,
  input  logic [19:0]       final_words,
  input  logic [19:0]       timeout_reset,
  input  logic [19:0]       timeout_cal,
  input  logic [19:0]       timeout_sweep,
  input  logic [19:0]       timeout_eye,
  input  logic [19:0]       timeout_final,
  input  logic [19:0]       timeout_lock,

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
  output logic              mission,
  output logic              frozen,
  output logic [5:0]        restore_gain,
  output logic signed [5:0] restore_h1,
  output logic signed [5:0] restore_h2,
  output logic [6:0]        restore_level_one,
  output logic [6:0]        restore_level_zero,
  output logic [31:0]       code_records [8]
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

  state_t      current;
  logic [19:0] count;
  logic [2:0]  code;
  logic [2:0]  best_code;
  logic signed [7:0] best_edge;
  logic        first;
  logic        timed_out;
  logic [19:0] timeout;
  logic        better;
  logic        failed_live;

  logic [5:0]        record_gain [8];
  logic signed [5:0] record_h1 [8];
  logic signed [5:0] record_h2 [8];
  logic [6:0]        record_one [8];
  logic [6:0]        record_zero [8];
  logic signed [7:0] record_edge [8];

  function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
    return value[5] ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
  endfunction

  assign state     = current;
  assign first     = (count == 20'd0);
  // a failure before the sweep leaves the path muted, whatever ran before the restart
  assign path_live = (current >= SWEEP && current <= MISSION) || (current == FAILED && failed_live);
  assign mission   = current == MISSION;

  assign cal_start   = current == CAL && first;
  assign cal_run     = current == CAL;
  assign lms_init    = (current == RESET && first) || (current == SWEEP && first && code == 3'd0);
  assign lms_restore = current == FINAL && first;
  assign eye_start   = current == EYE && first;
  assign lms_adapt   = current == SWEEP || current == FINAL || current == LOCK || (current == MISSION && mission_lms && !frozen);
  assign lms_coarse  = current == SWEEP && count < coarse_words;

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

  assign restore_gain       = record_gain[best_code];
  assign restore_h1         = record_h1[best_code];
  assign restore_h2         = record_h2[best_code];
  assign restore_level_one  = record_one[best_code];
  assign restore_level_zero = record_zero[best_code];

  // the first code always counts, later ones only when strictly better
  assign better = code == 3'd0 || eye_edge > best_edge;

  always_comb begin
    case (current)
      RESET:   timeout = timeout_reset;
      CAL:     timeout = timeout_cal;
      SWEEP:   timeout = timeout_sweep;
      EYE:     timeout = timeout_eye;
      FINAL:   timeout = timeout_final;
      LOCK:    timeout = timeout_lock;
      default: timeout = '0;
    endcase
  end

  // idle, mission and failed select no time-out
  assign timed_out = timeout != 20'd0 && count >= timeout - 20'd1;

  for (genvar c = 0; c < 8; c++) begin : records
    assign code_records[c] = {2'b0, sign_magnitude(record_h2[c]), 2'b0, sign_magnitude(record_h1[c]),
                              2'b0, record_gain[c], record_edge[c]};
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      current        <= IDLE;
      count          <= '0;
      code           <= '0;
      best_code      <= '0;
      best_edge      <= '0;
      cause          <= CAUSE_NONE;
      failed_slicers <= '0;
      failed_live    <= 1'b0;
      for (int c = 0; c < 8; c++) begin
        record_gain[c] <= '0;
        record_h1[c]   <= '0;
        record_h2[c]   <= '0;
        record_one[c]  <= '0;
        record_zero[c] <= '0;
        record_edge[c] <= '0;
      end
    end else if (!start || manual) begin
      current <= IDLE;
      count   <= '0;
    end else if (restart || current == IDLE) begin
      current        <= RESET;
      count          <= '0;
      code           <= '0;
      best_code      <= '0;
      best_edge      <= '0;
      cause          <= CAUSE_NONE;
      failed_slicers <= '0;
      failed_live    <= 1'b0;
    end else begin
      if (count != 20'hfffff)
        count <= count + 20'd1;

      if (timed_out) begin
        current     <= FAILED;
        count       <= '0;
        failed_live <= current >= SWEEP;
        case (current)
          RESET:   cause <= CAUSE_RESET_TIMEOUT;
          CAL:     cause <= CAUSE_CAL_TIMEOUT;
          SWEEP:   cause <= CAUSE_SWEEP_TIMEOUT;
          EYE:     cause <= CAUSE_EYE_TIMEOUT;
          FINAL:   cause <= CAUSE_FINAL_TIMEOUT;
          default: cause <= CAUSE_LOCK_TIMEOUT;
        endcase
      end else begin
        case (current)
          RESET:
            if (count >= 20'(reset_words)) begin
              current <= CAL;
              count   <= '0;
            end

          CAL:
            if (cal_done && !first) begin
              count <= '0;
              if (cal_fail_mask != 4'd0) begin
                current        <= FAILED;
                cause          <= CAUSE_CAL_RANGE;
                failed_slicers <= cal_fail_mask;
                failed_live    <= 1'b0;
              end else begin
                current <= SWEEP;
                code    <= '0;
              end
            end

          SWEEP:
            if (count == sweep_words - 20'd1) begin
              record_gain[code] <= gain;
              record_h1[code]   <= h1;
              record_h2[code]   <= h2;
              record_one[code]  <= level_one;
              record_zero[code] <= level_zero;
              current <= EYE;
              count   <= '0;
            end

          EYE:
            if (eye_done) begin
              record_edge[code] <= eye_edge;
              if (better) begin
                best_code <= code;
                best_edge <= eye_edge;
              end
              count <= '0;
              if (code == 3'd7)
                current <= FINAL;
              else begin
                code    <= code + 3'd1;
                current <= SWEEP;
              end
            end

          FINAL:
            if (count >= final_words - 20'd1 && level_settled) begin
              current <= LOCK;
              count   <= '0;
            end

          LOCK:
            if (locked) begin
              current <= MISSION;
              count   <= '0;
            end

          default: ;
        endcase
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
