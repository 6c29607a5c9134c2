module signal_detect (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [31:0] data,
  input  logic [15:0] window_words,
  output logic        window_end,
  output logic        lost
);

  // A dead path either decides every bit alike (an offset above the h1 level) or lets h1 sustain 1010, and
  // both repeat the bit two before in every position. Live data repeats it about half the time. The test
  // samples bits 0, 1, 8, 9, 16, 17, 24 and 25 of each word.
  localparam int SAMPLES = 8;

  logic        previous_31, previous_30;
  logic [31:0] two_before, repeated;
  logic [3:0]  word_repeats;
  logic [15:0] words_left;
  logic signed [23:0] score, window_score;
  logic        running;

  always_comb begin
    word_repeats = '0;
    for (int i = 0; i < SAMPLES; i++)
      word_repeats = word_repeats + 4'(repeated[8 * (i / 2) + i % 2]);
  end

  // More than 90 % of a window's samples repeat when the sum of 10 r - 9 n over its words is positive, with
  // r repeats of n = 8 samples a word (halved here). The threshold then follows the words actually counted.
  assign two_before   = {data[29:0], previous_31, previous_30};
  assign repeated     = ~(data ^ two_before);
  assign window_score = score + 24'(5 * word_repeats) - 24'sd36;
  assign running      = enable && window_words != 16'd0;

  always_ff @(posedge wclk) begin
    previous_31 <= data[31];
    previous_30 <= data[30];
    window_end  <= 1'b0;
    if (!running) begin
      words_left <= window_words;
      score      <= '0;
    end else if (words_left <= 16'd1) begin
      window_end <= 1'b1;
      words_left <= window_words;
      score      <= '0;
    end else begin
      words_left <= words_left - 16'd1;
      score      <= window_score;
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      lost <= 1'b0;
    else if (!running)
      lost <= 1'b0;
    else if (words_left <= 16'd1)
      lost <= window_score > 24'sd0;
  end

endmodule
