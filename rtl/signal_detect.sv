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
  // both repeat the bit two before in every position. Live data repeats it about half the time.
  logic        previous_31, previous_30;
  logic [31:0] two_before;
  logic [5:0]  word_repeats;
  logic [15:0] words;
  logic [21:0] repeats;
  logic [21:0] window_repeats;
  logic [21:0] window_bits;
  logic        running;

  assign two_before     = {data[29:0], previous_31, previous_30};
  assign word_repeats   = 6'($countones(~(data ^ two_before)));
  assign window_repeats = repeats + 22'(word_repeats);
  assign window_bits    = {1'b0, window_words, 5'b0};
  assign running        = enable && window_words != 16'd0;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      previous_31 <= 1'b0;
      previous_30 <= 1'b0;
      words       <= '0;
      repeats     <= '0;
      window_end  <= 1'b0;
      lost        <= 1'b0;
    end else begin
      previous_31 <= data[31];
      previous_30 <= data[30];
      window_end  <= 1'b0;
      if (!running) begin
        words   <= '0;
        repeats <= '0;
        lost    <= 1'b0;
      end else if (words == window_words - 16'd1) begin
        // more than 90 % of the window's bits
        window_end <= 1'b1;
        lost       <= 26'(window_repeats) * 26'd10 > 26'(window_bits) * 26'd9;
        words      <= '0;
        repeats    <= '0;
      end else begin
        words   <= words + 16'd1;
        repeats <= window_repeats;
      end
    end
  end

endmodule
