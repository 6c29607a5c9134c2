module offset_cal (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              run,
  input  logic [7:0]        data_samples,
  input  logic [7:0]        err_samples,
  input  logic [15:0]       step_words,
  input  logic [7:0]        blank_words,
  output logic signed [7:0] code_data_even,
  output logic signed [7:0] code_data_odd,
  output logic signed [7:0] code_error_even,
  output logic signed [7:0] code_error_odd,
  output logic              done,
  output logic [3:0]        fail_mask
);

  localparam int CHECK_STEP = 8;

  logic [15:0] words_left;
  logic [7:0]  blank_left;
  logic [9:0]  counted;
  logic [3:0]  step;
  logic [7:0]  bit_mask;
  logic        step_end;
  logic        counting;
  logic [3:0]  fail;
  logic signed [14:0] limit;
  logic [7:0]  search [4];

  // offset binary inside, two's complement at the ports
  function automatic logic signed [7:0] to_code(input logic [7:0] value);
    return {~value[7], value[6:0]};
  endfunction

  assign bit_mask = (step < 4'd8) ? 8'(8'h80 >> step) : 8'h00;
  // at most 1,023 words of a step are counted
  assign counting = run && !done && blank_left == 8'd0 && counted != 10'h3ff;
  assign step_end = run && !done && words_left <= 16'd1;
  assign limit    = 15'(counted) << 1;

  // slicer order: data even, data odd, error even, error odd, with even and odd samples alternating
  for (genvar s = 0; s < 4; s++) begin : slicers
    logic [7:0]  word;
    logic [3:0]  samples;
    logic [2:0]  ones;
    logic signed [14:0] balance;
    logic        keep;
    logic signed [4:0] weight;

    assign word    = s < 2 ? data_samples : err_samples;
    assign samples = s % 2 == 0 ? {word[6], word[4], word[2], word[0]} : {word[7], word[5], word[3], word[1]};
    assign ones    = 3'(samples[0]) + 3'(samples[1]) + 3'(samples[2]) + 3'(samples[3]);

    // Each counted word adds 5 (ones - 2), so that over n words the balance is positive when most samples
    // are ones, and beyond +-2n when the split is outside 40 to 60 %.
    always_comb begin
      case (ones)
        3'd0:    weight = -5'sd10;
        3'd1:    weight = -5'sd5;
        3'd2:    weight = 5'sd0;
        3'd3:    weight = 5'sd5;
        default: weight = 5'sd10;
      endcase
    end

    assign keep    = balance > 15'sd0;
    assign fail[s] = (search[s] == 8'h00 || search[s] == 8'hff) && (balance > limit || balance < -limit);

    always_ff @(posedge wclk) begin
      if (start || step_end)
        balance <= '0;
      else if (counting)
        balance <= balance + 15'(weight);
    end

    // keep the bit while most samples are still above the threshold. The trims are read back, so they
    // keep their reset
    always_ff @(posedge wclk or negedge rst_n) begin
      if (!rst_n)
        search[s] <= 8'h80;
      else if (start)
        search[s] <= 8'h80;
      else if (step_end && step < 4'(CHECK_STEP))
        search[s] <= (keep ? search[s] : search[s] & ~bit_mask) | (bit_mask >> 1);
    end
  end

  assign code_data_even  = to_code(search[0]);
  assign code_data_odd   = to_code(search[1]);
  assign code_error_even = to_code(search[2]);
  assign code_error_odd  = to_code(search[3]);

  // each step takes its length when it starts; a code at either end with a split outside 40 to 60 % cannot
  // be trimmed
  always_ff @(posedge wclk) begin
    if (start) begin
      words_left <= step_words;
      blank_left <= blank_words;
      counted    <= '0;
      step       <= '0;
      done       <= 1'b0;
      fail_mask  <= '0;
    end else if (run && !done) begin
      words_left <= words_left - 16'd1;
      if (blank_left != 8'd0)
        blank_left <= blank_left - 8'd1;
      if (counting)
        counted <= counted + 10'd1;

      if (step_end) begin
        words_left <= step_words;
        blank_left <= blank_words;
        counted    <= '0;
        if (step < 4'(CHECK_STEP))
          step <= step + 4'd1;
        else begin
          fail_mask <= fail;
          done      <= 1'b1;
        end
      end
    end
  end

endmodule
