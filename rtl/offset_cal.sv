module offset_cal (
  input  logic              wclk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              run,
  input  logic [31:0]       data,
  input  logic [31:0]       err,
  input  logic [19:0]       step_words,
  input  logic [7:0]        blank_words,
  output logic signed [7:0] code_data_even,
  output logic signed [7:0] code_data_odd,
  output logic signed [7:0] code_error_even,
  output logic signed [7:0] code_error_odd,
  output logic              done,
  output logic [3:0]        fail_mask
);

  localparam logic [31:0] EVEN_BITS = 32'h5555_5555;
  localparam int CHECK_STEP = 8;

  // slicer order: data even, data odd, error even, error odd
  logic [7:0]  search [4];
  logic [20:0] ones [4];
  logic [4:0]  word_ones [4];
  logic [19:0] words;
  logic [19:0] counted;
  logic [3:0]  step;
  logic [7:0]  bit_mask;
  logic        step_end;
  logic        counting;
  logic [24:0] total;

  function automatic logic [4:0] count_ones(input logic [31:0] word, input logic [31:0] mask);
    logic [4:0] sum;
    sum = '0;
    for (int i = 0; i < 32; i++)
      sum = sum + 5'(word[i] & mask[i]);
    return sum;
  endfunction

  // offset binary inside, two's complement at the ports
  function automatic logic signed [7:0] to_code(input logic [7:0] value);
    return {~value[7], value[6:0]};
  endfunction

  assign word_ones[0] = count_ones(data, EVEN_BITS);
  assign word_ones[1] = count_ones(data, ~EVEN_BITS);
  assign word_ones[2] = count_ones(err, EVEN_BITS);
  assign word_ones[3] = count_ones(err, ~EVEN_BITS);

  assign bit_mask = (step < 4'd8) ? 8'(8'h80 >> step) : 8'h00;
  assign counting = run && !done && words >= 20'(blank_words);
  assign step_end = run && !done && words == step_words - 20'd1;
  assign total    = {1'b0, counted, 4'b0};

  // keep the bit while most samples are still above the threshold; a code at either end with a split
  // outside 40 to 60 % cannot be trimmed
  logic [3:0] keep, fail;

  always_comb begin
    for (int s = 0; s < 4; s++) begin
      keep[s] = (25'(ones[s]) << 1) > total;
      fail[s] = (search[s] == 8'h00 || search[s] == 8'hff) &&
                (27'(ones[s]) * 27'd5 < 27'(total) * 27'd2 || 27'(ones[s]) * 27'd5 > 27'(total) * 27'd3);
    end
  end

  assign code_data_even  = to_code(search[0]);
  assign code_data_odd   = to_code(search[1]);
  assign code_error_even = to_code(search[2]);
  assign code_error_odd  = to_code(search[3]);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      for (int s = 0; s < 4; s++) begin
        search[s] <= 8'h80;
        ones[s]   <= '0;
      end
      words     <= '0;
      counted   <= '0;
      step      <= '0;
      done      <= 1'b0;
      fail_mask <= '0;
    end else if (start) begin
      for (int s = 0; s < 4; s++) begin
        search[s] <= 8'h80;
        ones[s]   <= '0;
      end
      words     <= '0;
      counted   <= '0;
      step      <= '0;
      done      <= 1'b0;
      fail_mask <= '0;
    end else if (run && !done) begin
      words <= words + 20'd1;

      if (counting) begin
        counted <= counted + 20'd1;
        for (int s = 0; s < 4; s++)
          ones[s] <= ones[s] + 21'(word_ones[s]);
      end

      if (step_end) begin
        words   <= '0;
        counted <= '0;
        for (int s = 0; s < 4; s++)
          ones[s] <= '0;

        if (step < 4'(CHECK_STEP)) begin
          for (int s = 0; s < 4; s++)
            search[s] <= (keep[s] ? search[s] : search[s] & ~bit_mask) | (bit_mask >> 1);
          step <= step + 4'd1;
        end else begin
          fail_mask <= fail;
          done      <= 1'b1;
        end
      end
    end
  end

endmodule
