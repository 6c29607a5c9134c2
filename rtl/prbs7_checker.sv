module prbs7_checker (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        valid,
  input  logic [31:0] data,
  output logic        locked,
  output logic [5:0]  errors,
  output logic        errors_valid
);

  localparam int LOCK_WORDS = 16;

  logic [6:0]  previous;
  logic [6:0]  history;
  logic [6:0]  expected_last;
  logic [38:0] sequence_bits;
  logic [31:0] expected;
  logic [5:0]  mismatches;
  logic [5:0]  ones;
  logic        seed_zero;
  logic        word_good;
  logic [4:0]  good_words;

  // x^7 + x^6 + 1, each bit is the xor of the bits 6 and 7 before it
  always_comb begin
    history = locked ? expected_last : previous;
    sequence_bits = {32'b0, history};
    for (int i = 0; i < 32; i++)
      sequence_bits[i + 7] = sequence_bits[i + 1] ^ sequence_bits[i];
    expected = sequence_bits[38:7];
  end

  always_comb begin
    mismatches = '0;
    ones = '0;
    for (int i = 0; i < 32; i++) begin
      mismatches = mismatches + 6'(expected[i] ^ data[i]);
      ones = ones + 6'(data[i]);
    end
  end

  // a dead path obeys the recurrence with all zeros, so a zero seed never counts
  assign seed_zero = (history == 7'd0);
  assign word_good = !seed_zero && mismatches == 6'd0 && ones >= 6'd8 && ones <= 6'd24;

  always_ff @(posedge wclk) begin
    if (valid) begin
      previous      <= data[31:25];
      expected_last <= expected[31:25];
      errors        <= mismatches;
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      good_words    <= '0;
      locked        <= 1'b0;
      errors_valid  <= 1'b0;
    end else begin
      errors_valid <= 1'b0;
      if (valid) begin
        if (!locked) begin
          if (!word_good)
            good_words <= '0;
          else if (good_words == 5'(LOCK_WORDS - 1)) begin
            good_words <= '0;
            locked     <= 1'b1;
          end else
            good_words <= good_words + 5'd1;
        end else begin
          errors_valid <= 1'b1;

          // reseed from the received bits after a burst
          if (mismatches > 6'd8) begin
            locked     <= 1'b0;
            good_words <= '0;
          end
        end
      end
    end
  end

endmodule
