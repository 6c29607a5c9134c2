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

  input  logic [5:0]        gain_init,
  input  logic [7:0]        target,
  input  logic [3:0]        dead_band,
  input  logic [7:0]        gain_interval,
  input  logic [7:0]        window_words,
  input  logic [7:0]        blank_words,
  input  logic [19:0]       eye_words,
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

  // loop state carries 8 fraction bits below one code
  localparam int FRACTION = 8;
  localparam int WIDTH = 18;
  typedef logic signed [WIDTH-1:0] acc_t;

  localparam acc_t LEVEL_MAX = acc_t'(127 <<< FRACTION);
  localparam acc_t TAP_MAX   = acc_t'(31 <<< FRACTION);
  localparam acc_t GAIN_MIN  = acc_t'(1 <<< FRACTION);
  localparam acc_t GAIN_MAX  = acc_t'(63 <<< FRACTION);
  localparam acc_t HALF      = acc_t'(1 <<< (FRACTION - 1));

  acc_t level_one_acc, level_zero_acc, gain_acc, h1_acc, h2_acc;
  acc_t level_step, tap_step, gain_step;

  logic        mode_one;
  logic [7:0]  window_count;
  logic [7:0]  gain_count;
  logic        previous_31, previous_30;

  logic [31:0] mask, one_before, two_before;
  logic signed [1:0] level_sign, h1_sign, h2_sign;
  logic signed [1:0] level_vote, h1_vote, h2_vote;
  logic        vote_valid, vote_mode_one;
  logic        eye_busy;

  logic [2:0]  eye_step;
  logic [5:0]  eye_found;
  logic [5:0]  eye_trial;
  logic [19:0] eye_count;
  logic        eye_low;

  function automatic logic [5:0] count_ones(input logic [31:0] word);
    logic [5:0] sum;
    sum = '0;
    for (int i = 0; i < 32; i++)
      sum = sum + 6'(word[i]);
    return sum;
  endfunction

  // majority of sign(error) * sign(regressor) over the word
  function automatic logic signed [1:0] vote(input logic [31:0] selected, input logic [31:0] agree);
    logic [6:0] voters, agreed;
    voters = 7'(count_ones(selected));
    agreed = 7'(count_ones(selected & agree)) << 1;
    if (agreed > voters)
      return 2'sd1;
    else if (agreed < voters)
      return -2'sd1;
    else
      return 2'sd0;
  endfunction

  function automatic acc_t clamp(input acc_t value, input acc_t low, input acc_t high);
    if (value < low)
      return low;
    else if (value > high)
      return high;
    else
      return value;
  endfunction

  function automatic acc_t step_of(input logic [3:0] shift);
    return (shift > 4'd8) ? acc_t'(1 <<< FRACTION) : acc_t'(1) <<< shift;
  endfunction

  function automatic acc_t to_acc(input logic signed [8:0] code);
    return acc_t'(code) <<< FRACTION;
  endfunction

  function automatic acc_t moved(input acc_t value, input logic signed [1:0] direction, input acc_t step);
    if (direction > 0)
      return value + step;
    else if (direction < 0)
      return value - step;
    else
      return value;
  endfunction

  function automatic acc_t rounded(input acc_t value);
    return (value + HALF) >>> FRACTION;
  endfunction

  // word votes
  assign mask       = mode_one ? data : ~data;
  assign one_before  = {data[30:0], previous_31};
  assign two_before  = {data[29:0], previous_31, previous_30};
  assign level_sign = vote(mask, err);
  assign h1_sign    = vote(mask, ~(err ^ one_before));
  assign h2_sign    = vote(mask, ~(err ^ two_before));

  assign level_step = step_of(coarse ? level_coarse : level_fine);
  assign tap_step   = step_of(coarse ? tap_coarse : tap_fine);
  assign gain_step  = step_of(coarse ? gain_coarse : gain_fine);

  // codes
  acc_t level_sum, level_target, level_band;

  assign gain        = 6'(rounded(gain_acc));
  assign h1          = 6'(rounded(h1_acc));
  assign h2          = 6'(rounded(h2_acc));
  assign level_one   = 7'(rounded(level_one_acc));
  assign level_zero  = 7'(rounded(level_zero_acc));
  assign data_offset = 8'((level_one_acc - level_zero_acc + acc_t'(1 <<< FRACTION)) >>> (FRACTION + 1));

  assign eye_trial = eye_found | (6'h20 >> eye_step);

  always_comb begin
    if (eye_busy)
      error_offset = 9'(level_one) - 9'(eye_trial);
    else if (mode_one)
      error_offset = 9'(level_one);
    else
      error_offset = -9'(level_zero);
  end

  // the gain loop only sees the mean of the two levels
  assign level_sum     = level_one_acc + level_zero_acc;
  assign level_target  = acc_t'({1'b0, target}) <<< (FRACTION + 1);
  assign level_band    = acc_t'({1'b0, dead_band}) <<< (FRACTION + 1);
  assign level_settled = level_sum >= level_target - level_band && level_sum <= level_target + level_band;

  // data-1 samples below the trial threshold
  assign eye_low = (data & ~err) != 32'd0;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      previous_31 <= 1'b0;
      previous_30 <= 1'b0;
      level_vote  <= '0;
      h1_vote     <= '0;
      h2_vote     <= '0;
      vote_valid  <= 1'b0;
      vote_mode_one <= 1'b1;
    end else begin
      previous_31   <= data[31];
      previous_30   <= data[30];
      level_vote    <= level_sign;
      h1_vote       <= h1_sign;
      h2_vote       <= h2_sign;
      vote_mode_one <= mode_one;
      vote_valid    <= adapt && !init && !restore && window_count >= blank_words;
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
      window_count   <= '0;
      gain_count     <= '0;
    end else if (init) begin
      level_one_acc  <= to_acc({1'b0, target});
      level_zero_acc <= to_acc({1'b0, target});
      gain_acc       <= clamp(to_acc({3'b0, gain_init}), GAIN_MIN, GAIN_MAX);
      h1_acc         <= '0;
      h2_acc         <= '0;
      mode_one       <= 1'b1;
      window_count   <= '0;
      gain_count     <= '0;
    end else if (restore) begin
      level_one_acc  <= to_acc({2'b0, restore_level_one});
      level_zero_acc <= to_acc({2'b0, restore_level_zero});
      gain_acc       <= clamp(to_acc({3'b0, restore_gain}), GAIN_MIN, GAIN_MAX);
      h1_acc         <= to_acc(9'(restore_h1));
      h2_acc         <= to_acc(9'(restore_h2));
      mode_one       <= 1'b1;
      window_count   <= '0;
      gain_count     <= '0;
    end else if (adapt) begin
      if (window_count == window_words - 8'd1) begin
        window_count <= '0;
        mode_one     <= !mode_one;
      end else
        window_count <= window_count + 8'd1;

      if (vote_valid) begin
        if (vote_mode_one)
          level_one_acc <= clamp(moved(level_one_acc, level_vote, level_step), '0, LEVEL_MAX);
        else
          level_zero_acc <= clamp(moved(level_zero_acc, -level_vote, level_step), '0, LEVEL_MAX);
        h1_acc <= clamp(moved(h1_acc, h1_vote, tap_step), -TAP_MAX, TAP_MAX);
        h2_acc <= clamp(moved(h2_acc, h2_vote, tap_step), -TAP_MAX, TAP_MAX);
      end

      if (gain_count == gain_interval - 8'd1) begin
        gain_count <= '0;
        if (level_sum < level_target - level_band)
          gain_acc <= clamp(gain_acc + gain_step, GAIN_MIN, GAIN_MAX);
        else if (level_sum > level_target + level_band)
          gain_acc <= clamp(gain_acc - gain_step, GAIN_MIN, GAIN_MAX);
      end else
        gain_count <= gain_count + 8'd1;
    end else if (eye_busy) begin
      mode_one     <= 1'b1;
      window_count <= '0;
    end
  end

  // inner eye edge, six trial thresholds below the data-1 level
  logic eye_low_seen, eye_step_low;
  logic [5:0] eye_result;

  assign eye_step_low = eye_low_seen || (eye_count >= 20'(blank_words) && eye_low);
  assign eye_result   = eye_step_low ? eye_trial : eye_found;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      eye_busy     <= 1'b0;
      eye_done     <= 1'b0;
      eye_step     <= '0;
      eye_found    <= '0;
      eye_count    <= '0;
      eye_low_seen <= 1'b0;
      eye_edge     <= '0;
    end else begin
      eye_done <= 1'b0;
      if (eye_start) begin
        eye_busy     <= 1'b1;
        eye_step     <= '0;
        eye_found    <= '0;
        eye_count    <= '0;
        eye_low_seen <= 1'b0;
      end else if (eye_busy) begin
        if (eye_count == eye_words - 20'd1) begin
          eye_count    <= '0;
          eye_low_seen <= 1'b0;
          eye_found    <= eye_result;
          if (eye_step == 3'd5) begin
            eye_busy <= 1'b0;
            eye_done <= 1'b1;
            eye_edge <= 8'(level_one) - 8'(eye_result);
          end else
            eye_step <= eye_step + 3'd1;
        end else begin
          eye_count    <= eye_count + 20'd1;
          eye_low_seen <= eye_step_low;
        end
      end
    end
  end

endmodule
