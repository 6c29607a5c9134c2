module lms (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic [31:0]       data,
  input  logic [31:0]       err,

  input  logic              adapt,
  input  logic              coarse,
  input  logic              init,
  input  logic              restore,
  input  logic              eye_start,
  input  logic              eye_run,

  input  logic [5:0]        gain_init,
  input  logic [7:0]        target,
  input  logic [3:0]        dead_band,
  input  logic [7:0]        gain_interval,
  input  logic [7:0]        window_words,
  input  logic [7:0]        blank_words,
  input  logic [15:0]       eye_words,
  input  logic [3:0]        level_coarse,
  input  logic [3:0]        level_fine,
  input  logic [3:0]        tap_coarse,
  input  logic [3:0]        tap_fine,
  input  logic [3:0]        gain_coarse,
  input  logic [3:0]        gain_fine,

  input  logic [5:0]        restore_gain,
  input  logic signed [5:0] restore_h1,
  input  logic signed [5:0] restore_h2,
  input  logic [6:0]        restore_level_one,
  input  logic [6:0]        restore_level_zero,

  output logic [5:0]        gain,
  output logic signed [5:0] h1,
  output logic signed [5:0] h2,
  output logic [6:0]        level_one,
  output logic [6:0]        level_zero,
  output logic signed [7:0] data_offset,
  output logic signed [8:0] error_offset,
  output logic              level_settled,
  output logic              eye_done,
  output logic signed [7:0] eye_edge
);

  // Loop state carries 8 fraction bits below one code and is kept half a code high, so that a code is the
  // state's integer part rounded to nearest without an adder.
  localparam int FRACTION = 8;
  localparam logic [7:0] HALF = 8'h80;

  typedef logic signed [16:0] level_t;
  typedef logic signed [14:0] tap_t;
  typedef logic signed [15:0] gain_t;

  localparam level_t LEVEL_LOW  = level_t'(int'(HALF));
  localparam level_t LEVEL_HIGH = level_t'((127 << FRACTION) + int'(HALF));
  localparam tap_t   TAP_LOW    = tap_t'(-(31 << FRACTION) + int'(HALF));
  localparam tap_t   TAP_HIGH   = tap_t'((31 << FRACTION) + int'(HALF));
  localparam gain_t  GAIN_LOW   = gain_t'((1 << FRACTION) + int'(HALF));
  localparam gain_t  GAIN_HIGH  = gain_t'((63 << FRACTION) + int'(HALF));

  // each word votes on 8 of its bits from both halves, because a loop moves at most one step a word and a
  // vote over all 32 bits converges no faster
  localparam int VOTERS = 8;

  logic        mode_one;
  logic [7:0]  window_left, blank_left, gain_left;
  logic        previous_31, previous_30;

  logic [31:0] one_before, two_before;
  logic [VOTERS-1:0] selected, level_agree, h1_agree, h2_agree;
  logic signed [1:0] level_sign, h1_sign, h2_sign;
  logic signed [1:0] level_vote, h1_vote, h2_vote;
  logic        vote_valid, vote_mode_one;
  logic        eye_busy;

  level_t level_one_acc, level_zero_acc, level_acc, level_next;
  tap_t   h1_acc, h2_acc, h1_next, h2_next;
  gain_t  gain_acc, gain_next;
  logic [8:0] level_step, tap_step, gain_step;
  logic signed [17:0] level_sum;
  logic signed [9:0]  sum_codes, settle_low, settle_high;
  logic        level_low, level_high;

  logic [2:0]  eye_step;
  logic [5:0]  eye_found;
  logic [5:0]  eye_trial;
  logic [15:0] eye_left;
  logic [7:0]  eye_blank;
  logic        eye_low;

  function automatic logic [3:0] count_ones(input logic [VOTERS-1:0] word);
    logic [3:0] sum;
    sum = '0;
    for (int i = 0; i < VOTERS; i++)
      sum = sum + 4'(word[i]);
    return sum;
  endfunction

  // majority of sign(error) * sign(regressor) over the voting bits
  function automatic logic signed [1:0] vote(input logic [VOTERS-1:0] voters, input logic [VOTERS-1:0] agree);
    logic [4:0] count, agreed;
    count  = 5'(count_ones(voters));
    agreed = 5'(count_ones(voters & agree)) << 1;
    if (agreed > count)
      return 2'sd1;
    else if (agreed < count)
      return -2'sd1;
    else
      return 2'sd0;
  endfunction

  // bits 0, 1, 8, 9, 16, 17, 24 and 25
  function automatic logic [VOTERS-1:0] pick(input logic [31:0] word);
    logic [VOTERS-1:0] bits;
    for (int i = 0; i < VOTERS; i++)
      bits[i] = word[8 * (i / 2) + i % 2];
    return bits;
  endfunction

  function automatic logic [8:0] step_of(input logic [3:0] shift);
    return (shift > 4'd8) ? 9'h100 : 9'd1 << shift;
  endfunction

  // a step up, a step down or none, as a signed change
  function automatic logic signed [9:0] change(input logic signed [1:0] direction, input logic [8:0] step);
    if (direction > 0)
      return 10'(step);
    else if (direction < 0)
      return -10'(step);
    else
      return '0;
  endfunction

  // word votes
  assign one_before  = {data[30:0], previous_31};
  assign two_before  = {data[29:0], previous_31, previous_30};
  assign selected    = pick(mode_one ? data : ~data);
  assign level_agree = pick(err);
  assign h1_agree    = pick(~(err ^ one_before));
  assign h2_agree    = pick(~(err ^ two_before));
  assign level_sign  = vote(selected, level_agree);
  assign h1_sign     = vote(selected, h1_agree);
  assign h2_sign     = vote(selected, h2_agree);

  assign level_step = step_of(coarse ? level_coarse : level_fine);
  assign tap_step   = step_of(coarse ? tap_coarse : tap_fine);
  assign gain_step  = step_of(coarse ? gain_coarse : gain_fine);

  // codes
  assign gain        = gain_acc[13:8];
  assign h1          = h1_acc[13:8];
  assign h2          = h2_acc[13:8];
  assign level_one   = level_one_acc[14:8];
  assign level_zero  = level_zero_acc[14:8];
  assign data_offset = 8'((level_one_acc - level_zero_acc + 17'sd256) >>> (FRACTION + 1));

  assign eye_trial = eye_found | (6'h20 >> eye_step);

  always_comb begin
    if (eye_busy)
      error_offset = 9'(level_one) - 9'(eye_trial);
    else if (mode_one)
      error_offset = 9'(level_one);
    else
      error_offset = -9'(level_zero);
  end

  // The gain loop only sees the mean of the two levels. Their sum carries one code of bias, and the window
  // of target +-dead band is compared in half codes of the sum.
  assign level_sum     = 18'(level_one_acc) + 18'(level_zero_acc) - 18'sd256;
  assign sum_codes     = 10'(level_sum >>> 9);
  assign settle_low    = $signed({2'b0, target}) - $signed({6'b0, dead_band});
  assign settle_high   = $signed({2'b0, target}) + $signed({6'b0, dead_band});
  assign level_low     = sum_codes < settle_low;
  assign level_high    = sum_codes > settle_high || (sum_codes == settle_high && level_sum[8:0] != 9'd0);
  assign level_settled = !level_low && !level_high;

  // one update of each loop, clamped to its range; the two levels take turns and share theirs
  assign level_acc  = vote_mode_one ? level_one_acc : level_zero_acc;
  assign level_next = level_acc + 17'(change(vote_mode_one ? level_vote : -level_vote, level_step));
  assign h1_next    = h1_acc + 15'(change(h1_vote, tap_step));
  assign h2_next    = h2_acc + 15'(change(h2_vote, tap_step));
  assign gain_next  = gain_acc + 16'(change(level_low ? 2'sd1 : -2'sd1, gain_step));

  function automatic level_t level_clamped(input level_t value);
    return value < LEVEL_LOW ? LEVEL_LOW : value > LEVEL_HIGH ? LEVEL_HIGH : value;
  endfunction

  function automatic tap_t tap_clamped(input tap_t value);
    return value < TAP_LOW ? TAP_LOW : value > TAP_HIGH ? TAP_HIGH : value;
  endfunction

  function automatic gain_t gain_clamped(input gain_t value);
    return value < GAIN_LOW ? GAIN_LOW : value > GAIN_HIGH ? GAIN_HIGH : value;
  endfunction

  // data-1 samples below the trial threshold
  assign eye_low = (data & ~err) != 32'd0;

  // word votes a word later, and the windows; all loaded before they are read
  always_ff @(posedge wclk) begin
    previous_31   <= data[31];
    previous_30   <= data[30];
    level_vote    <= level_sign;
    h1_vote       <= h1_sign;
    h2_vote       <= h2_sign;
    vote_mode_one <= mode_one;
    vote_valid    <= adapt && !init && !restore && blank_left == 8'd0;
  end

  // each window and gain interval takes its length when it starts
  always_ff @(posedge wclk) begin
    if (init || restore || (!adapt && eye_busy)) begin
      window_left <= window_words;
      blank_left  <= blank_words;
      gain_left   <= gain_interval;
    end else if (adapt) begin
      if (window_left <= 8'd1) begin
        window_left <= window_words;
        blank_left  <= blank_words;
      end else begin
        window_left <= window_left - 8'd1;
        if (blank_left != 8'd0)
          blank_left <= blank_left - 8'd1;
      end

      if (gain_left <= 8'd1)
        gain_left <= gain_interval;
      else
        gain_left <= gain_left - 8'd1;
    end
  end

  // loops
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      level_one_acc  <= '0;
      level_zero_acc <= '0;
      gain_acc       <= '0;
      h1_acc         <= '0;
      h2_acc         <= '0;
      mode_one       <= 1'b1;
    end else if (init) begin
      level_one_acc  <= {1'b0, target, HALF};
      level_zero_acc <= {1'b0, target, HALF};
      gain_acc       <= {2'b0, (gain_init == 6'd0) ? 6'd1 : gain_init, HALF};
      h1_acc         <= 15'(HALF);
      h2_acc         <= 15'(HALF);
      mode_one       <= 1'b1;
    end else if (restore) begin
      level_one_acc  <= {2'b0, restore_level_one, HALF};
      level_zero_acc <= {2'b0, restore_level_zero, HALF};
      gain_acc       <= {2'b0, (restore_gain == 6'd0) ? 6'd1 : restore_gain, HALF};
      h1_acc         <= {restore_h1[5], restore_h1, HALF};
      h2_acc         <= {restore_h2[5], restore_h2, HALF};
      mode_one       <= 1'b1;
    end else if (adapt) begin
      if (window_left <= 8'd1)
        mode_one <= !mode_one;

      if (vote_valid) begin
        if (vote_mode_one)
          level_one_acc <= level_clamped(level_next);
        else
          level_zero_acc <= level_clamped(level_next);
        h1_acc <= tap_clamped(h1_next);
        h2_acc <= tap_clamped(h2_next);
      end

      if (gain_left <= 8'd1 && !level_settled)
        gain_acc <= gain_clamped(gain_next);
    end else if (eye_busy)
      mode_one <= 1'b1;
  end

  // inner eye edge, six trial thresholds below the data-1 level; each step takes its length when it starts
  logic eye_low_seen, eye_step_low;
  logic [5:0] eye_result;

  assign eye_busy     = eye_run && !eye_start && !eye_done;
  assign eye_step_low = eye_low_seen || (eye_blank == 8'd0 && eye_low);
  assign eye_result   = eye_step_low ? eye_trial : eye_found;

  always_ff @(posedge wclk) begin
    eye_done <= 1'b0;
    if (eye_start) begin
      eye_step     <= '0;
      eye_found    <= '0;
      eye_left     <= eye_words;
      eye_blank    <= blank_words;
      eye_low_seen <= 1'b0;
    end else if (eye_busy) begin
      if (eye_left <= 16'd1) begin
        eye_left     <= eye_words;
        eye_blank    <= blank_words;
        eye_low_seen <= 1'b0;
        eye_found    <= eye_result;
        if (eye_step == 3'd5) begin
          eye_done <= 1'b1;
          eye_edge <= 8'(level_one) - 8'(eye_result);
        end else
          eye_step <= eye_step + 3'd1;
      end else begin
        eye_left     <= eye_left - 16'd1;
        if (eye_blank != 8'd0)
          eye_blank <= eye_blank - 8'd1;
        eye_low_seen <= eye_step_low;
      end
    end
  end

endmodule
