module rx_logic (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic [31:0] data,
  input  logic [31:0] err,
  output logic [2:0]  boost,
  output logic [5:0]  gain,
  output logic [5:0]  h1,
  output logic [5:0]  h2,
  output logic [7:0]  ref_data_even,
  output logic [7:0]  ref_data_odd,
  output logic [7:0]  ref_error_even,
  output logic [7:0]  ref_error_odd,
  output logic        locked,
  output logic        failed,
  output logic [3:0]  state
);

  // reset: asserted at once, released on the second clock edge
  logic reset_meta, reset_sync;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end
  end

  // input words, taken on the rising edge while the deserialiser moves them on the falling edge
  logic [31:0] data_word, err_word;

  always_ff @(posedge wclk) begin
    data_word <= data;
    err_word  <= err;
  end

  // registers
  logic        start, manual, mission_lms, restart;
  logic [2:0]  manual_boost;
  logic [5:0]  manual_gain, manual_h1, manual_h2;
  logic [31:0] manual_refs;
  logic [3:0]  level_coarse, level_fine, tap_coarse, tap_fine, gain_coarse, gain_fine;
  logic [7:0]  target, gain_interval, window_words, blank_words;
  logic [3:0]  dead_band;
  logic [5:0]  gain_init;
  logic [15:0] reset_words, cal_words, sweep_words, coarse_words, eye_words, final_words;
  logic [12:0] timeout_reset, timeout_cal, timeout_sweep, timeout_eye, timeout_final, timeout_lock;
  logic [15:0] signal_window;
  logic [31:0] status, codes, refs, levels, trims;
  logic [7:0]  code_edges [8];

  // sequencer and loops
  logic [2:0]  cause;
  logic [3:0]  failed_slicers;
  logic [2:0]  sequence_boost;
  logic        path_live, cal_start, cal_run, lms_init, lms_restore, lms_adapt, lms_coarse, eye_start, eye_run, mission;
  logic [5:0]  restore_gain;
  logic signed [5:0] restore_h1, restore_h2;
  logic [6:0]  restore_level_one, restore_level_zero;

  logic signed [7:0] trim_data_even, trim_data_odd, trim_error_even, trim_error_odd;
  logic        cal_done;
  logic [3:0]  cal_fail_mask;

  logic [5:0]  lms_gain;
  logic signed [5:0] lms_h1, lms_h2;
  logic [6:0]  level_one, level_zero;
  logic signed [7:0] data_offset;
  logic signed [8:0] error_offset;
  logic        level_settled, eye_done;
  logic signed [7:0] eye_edge;

  logic [5:0]  bit_errors;
  logic        errors_valid;
  logic        checker_locked;
  logic        checker_was_locked;
  logic        loss_window, loss, frozen;

  rx_regs regs (
    .wclk, .rst_n(reset_sync),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .manual, .mission_lms, .restart,
    .manual_boost, .manual_gain, .manual_h1, .manual_h2, .manual_refs,
    .level_coarse, .level_fine, .tap_coarse, .tap_fine, .gain_coarse, .gain_fine,
    .target, .dead_band, .gain_interval, .gain_init, .window_words, .blank_words, .reset_words,
    .cal_words, .sweep_words, .coarse_words, .eye_words, .final_words,
    .timeout_reset, .timeout_cal, .timeout_sweep, .timeout_eye, .timeout_final, .timeout_lock, .signal_window,
    .status, .codes, .refs, .levels, .trims, .code_edges,
    .bit_errors, .count_word(errors_valid && mission), .count_unlocked(mission && !checker_locked),
    .signal_lost(mission && loss_window && loss), .lock_lost(mission && checker_was_locked && !checker_locked),
    .frozen, .no_signal(loss)
  );

  rx_sequencer sequencer (
    .wclk, .rst_n(reset_sync),
    .start, .manual, .restart, .mission_lms,
    .reset_words, .sweep_words, .coarse_words, .final_words,
    .timeout_reset, .timeout_cal, .timeout_sweep, .timeout_eye, .timeout_final, .timeout_lock,
    .cal_done, .cal_fail_mask, .eye_done, .eye_edge, .level_settled, .locked(checker_locked),
    .gain(lms_gain), .h1(lms_h1), .h2(lms_h2), .level_one, .level_zero, .loss_window, .loss,
    .state, .cause, .failed_slicers, .boost(sequence_boost), .path_live,
    .cal_start, .cal_run, .lms_init, .lms_restore, .lms_adapt, .lms_coarse, .eye_start, .eye_run, .mission, .frozen,
    .restore_gain, .restore_h1, .restore_h2, .restore_level_one, .restore_level_zero,
    .code_edges
  );

  offset_cal calibration (
    .wclk, .rst_n(reset_sync),
    .start(cal_start), .run(cal_run),
    // 4 of each slicer's 16 bits a word still give about 1,000 samples a step
    .data_samples({data_word[25:24], data_word[17:16], data_word[9:8], data_word[1:0]}),
    .err_samples({err_word[25:24], err_word[17:16], err_word[9:8], err_word[1:0]}),
    .step_words(cal_words), .blank_words,
    .code_data_even(trim_data_even), .code_data_odd(trim_data_odd),
    .code_error_even(trim_error_even), .code_error_odd(trim_error_odd),
    .done(cal_done), .fail_mask(cal_fail_mask)
  );

  lms loops (
    .wclk, .rst_n(reset_sync), .data(data_word), .err(err_word),
    .adapt(lms_adapt), .coarse(lms_coarse), .init(lms_init), .restore(lms_restore), .eye_start, .eye_run,
    .gain_init, .target, .dead_band, .gain_interval, .window_words, .blank_words, .eye_words,
    .level_coarse, .level_fine, .tap_coarse, .tap_fine, .gain_coarse, .gain_fine,
    .restore_gain, .restore_h1, .restore_h2, .restore_level_one, .restore_level_zero,
    .gain(lms_gain), .h1(lms_h1), .h2(lms_h2), .level_one, .level_zero,
    .data_offset, .error_offset, .level_settled, .eye_done, .eye_edge
  );

  signal_detect detector (
    .wclk, .rst_n(reset_sync), .enable(mission), .data(data_word), .window_words(signal_window),
    .window_end(loss_window), .lost(loss)
  );

  always_ff @(posedge wclk or negedge reset_sync) begin
    if (!reset_sync)
      checker_was_locked <= 1'b0;
    else
      checker_was_locked <= checker_locked;
  end

  prbs7_checker pattern_checker (
    .wclk, .rst_n(reset_sync), .valid(1'b1), .data(data_word),
    .locked(checker_locked), .errors(bit_errors), .errors_valid
  );

  // codes to the analog blocks
  function automatic logic [7:0] saturate(input logic signed [7:0] trim, input logic signed [8:0] offset);
    logic signed [9:0] sum;
    sum = 10'(trim) + 10'(offset);
    if (sum > 10'sd127)
      return 8'h7f;
    else if (sum < -10'sd128)
      return 8'h80;
    else
      return sum[7:0];
  endfunction

  function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
    return value[5] ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
  endfunction

  logic [2:0] next_boost;
  logic [5:0] next_gain, next_h1, next_h2;
  logic [7:0] next_data_even, next_data_odd, next_error_even, next_error_odd;

  always_comb begin
    next_boost      = sequence_boost;
    next_gain       = '0;
    next_h1         = '0;
    next_h2         = '0;
    next_data_even  = '0;
    next_data_odd   = '0;
    next_error_even = '0;
    next_error_odd  = '0;

    if (manual) begin
      next_boost      = manual_boost;
      next_gain       = manual_gain;
      next_h1         = manual_h1;
      next_h2         = manual_h2;
      next_data_even  = manual_refs[7:0];
      next_data_odd   = manual_refs[15:8];
      next_error_even = manual_refs[23:16];
      next_error_odd  = manual_refs[31:24];
    end else if (path_live) begin
      next_gain       = lms_gain;
      next_h1         = sign_magnitude(lms_h1);
      next_h2         = sign_magnitude(lms_h2);
      next_data_even  = saturate(trim_data_even, 9'(data_offset));
      next_data_odd   = saturate(trim_data_odd, 9'(data_offset));
      next_error_even = saturate(trim_error_even, error_offset);
      next_error_odd  = saturate(trim_error_odd, error_offset);
    end else if (cal_run) begin
      // path muted while the thresholds are searched
      next_data_even  = trim_data_even;
      next_data_odd   = trim_data_odd;
      next_error_even = trim_error_even;
      next_error_odd  = trim_error_odd;
    end
  end

  always_ff @(posedge wclk or negedge reset_sync) begin
    if (!reset_sync) begin
      boost          <= '0;
      gain           <= '0;
      h1             <= '0;
      h2             <= '0;
      ref_data_even  <= '0;
      ref_data_odd   <= '0;
      ref_error_even <= '0;
      ref_error_odd  <= '0;
      failed         <= 1'b0;
      locked         <= 1'b0;
    end else begin
      boost          <= next_boost;
      gain           <= next_gain;
      h1             <= next_h1;
      h2             <= next_h2;
      ref_data_even  <= next_data_even;
      ref_data_odd   <= next_data_odd;
      ref_error_even <= next_error_even;
      ref_error_odd  <= next_error_odd;
      failed         <= state == 4'd8;
      locked         <= checker_locked;
    end
  end

  // status words
  assign status = {13'b0, sequence_boost, failed_slicers, 1'b0, cause, frozen, level_settled, failed, locked, state};
  assign codes  = {2'b0, h2, 2'b0, h1, 2'b0, gain, 5'b0, boost};
  assign refs   = {ref_error_odd, ref_error_even, ref_data_odd, ref_data_even};
  assign levels = {8'(data_offset), 8'(error_offset), 1'b0, level_zero, 1'b0, level_one};
  assign trims  = {trim_error_odd, trim_error_even, trim_data_odd, trim_data_even};

endmodule
