module rx_regs (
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

  output logic        start,
  output logic        manual,
  output logic        mission_lms,
  output logic        restart,
  output logic [2:0]  manual_boost,
  output logic [5:0]  manual_gain,
  output logic [5:0]  manual_h1,
  output logic [5:0]  manual_h2,
  output logic [31:0] manual_refs,
  output logic [3:0]  level_coarse,
  output logic [3:0]  level_fine,
  output logic [3:0]  tap_coarse,
  output logic [3:0]  tap_fine,
  output logic [3:0]  gain_coarse,
  output logic [3:0]  gain_fine,
  output logic [7:0]  target,
  output logic [3:0]  dead_band,
  output logic [7:0]  gain_interval,
  output logic [5:0]  gain_init,
  output logic [7:0]  window_words,
  output logic [7:0]  blank_words,
  output logic [15:0] reset_words,
  output logic [15:0] cal_words,
  output logic [15:0] sweep_words,
  output logic [15:0] coarse_words,
  output logic [15:0] eye_words,
  output logic [15:0] final_words,
  output logic [12:0] timeout_reset,
  output logic [12:0] timeout_cal,
  output logic [12:0] timeout_sweep,
  output logic [12:0] timeout_eye,
  output logic [12:0] timeout_final,
  output logic [12:0] timeout_lock,
  output logic [15:0] signal_window,

  input  logic [31:0] status,
  input  logic [31:0] codes,
  input  logic [31:0] refs,
  input  logic [31:0] levels,
  input  logic [31:0] trims,
  input  logic [7:0]  code_edges [8],
  input  logic [5:0]  bit_errors,
  input  logic        count_word,
  input  logic        count_unlocked,
  input  logic        signal_lost,
  input  logic        lock_lost,
  input  logic        frozen,
  input  logic        no_signal
);

  // register addresses, word aligned
  localparam logic [5:0] CONTROL       = 6'h00;
  localparam logic [5:0] STATUS        = 6'h01;
  localparam logic [5:0] CODES         = 6'h02;
  localparam logic [5:0] REFS          = 6'h03;
  localparam logic [5:0] MANUAL_CODES  = 6'h04;
  localparam logic [5:0] MANUAL_REFS   = 6'h05;
  localparam logic [5:0] STEPS         = 6'h06;
  localparam logic [5:0] GAIN_LOOP     = 6'h07;
  localparam logic [5:0] WINDOW        = 6'h08;
  localparam logic [5:0] CAL_WORDS     = 6'h09;
  localparam logic [5:0] SWEEP_WORDS   = 6'h0a;
  localparam logic [5:0] COARSE_WORDS  = 6'h0b;
  localparam logic [5:0] EYE_WORDS     = 6'h0c;
  localparam logic [5:0] FINAL_WORDS   = 6'h0d;
  localparam logic [5:0] TIMEOUT_RESET = 6'h0e;
  localparam logic [5:0] TIMEOUT_CAL   = 6'h0f;
  localparam logic [5:0] TIMEOUT_SWEEP = 6'h10;
  localparam logic [5:0] TIMEOUT_EYE   = 6'h11;
  localparam logic [5:0] TIMEOUT_FINAL = 6'h12;
  localparam logic [5:0] TIMEOUT_LOCK  = 6'h13;
  localparam logic [5:0] ERROR_COUNT   = 6'h14;
  localparam logic [5:0] WORD_COUNT    = 6'h15;
  localparam logic [5:0] LEVELS        = 6'h16;
  localparam logic [5:0] TRIMS         = 6'h17;
  localparam logic [5:0] CODE_RECORD   = 6'h18;
  localparam logic [5:0] LINK          = 6'h20;
  localparam logic [5:0] SIGNAL_WINDOW = 6'h21;
  localparam logic [5:0] UNLOCKED      = 6'h22;
  localparam logic [5:0] COMMAND       = 6'h23;

  logic [5:0]  address;
  logic        write, setup, known;
  logic [31:0] read_value;
  logic [23:0] steps_reg;
  logic [31:0] window_reg;
  logic [20:0] manual_codes;
  logic [31:0] error_count, word_count, unlocked_count;
  logic [32:0] error_sum;
  logic [1:0]  link_events;
  logic        clear_counts;
  logic        access_error;

  assign address = paddr[7:2];
  assign setup   = psel && !penable;
  assign write   = psel && penable && pwrite && paddr[1:0] == 2'b00;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && access_error;

  assign manual_boost  = manual_codes[2:0];
  assign manual_gain   = manual_codes[8:3];
  assign manual_h1     = manual_codes[14:9];
  assign manual_h2     = manual_codes[20:15];
  assign level_coarse  = steps_reg[3:0];
  assign level_fine    = steps_reg[7:4];
  assign tap_coarse    = steps_reg[11:8];
  assign tap_fine      = steps_reg[15:12];
  assign gain_coarse   = steps_reg[19:16];
  assign gain_fine     = steps_reg[23:20];
  assign window_words  = window_reg[7:0];
  assign blank_words   = window_reg[15:8];
  assign reset_words   = window_reg[31:16];

  always_comb begin
    known = paddr[1:0] == 2'b00;
    case (address)
      CONTROL:       read_value = {29'b0, mission_lms, manual, start};
      STATUS:        read_value = status;
      CODES:         read_value = codes;
      REFS:          read_value = refs;
      MANUAL_CODES:  read_value = {2'b0, manual_codes[20:15], 2'b0, manual_codes[14:9], 2'b0, manual_codes[8:3],
                                   5'b0, manual_codes[2:0]};
      MANUAL_REFS:   read_value = manual_refs;
      STEPS:         read_value = {8'b0, steps_reg};
      GAIN_LOOP:     read_value = {2'b0, gain_init, gain_interval, 4'b0, dead_band, target};
      WINDOW:        read_value = window_reg;
      CAL_WORDS:     read_value = {16'b0, cal_words};
      SWEEP_WORDS:   read_value = {16'b0, sweep_words};
      COARSE_WORDS:  read_value = {16'b0, coarse_words};
      EYE_WORDS:     read_value = {16'b0, eye_words};
      FINAL_WORDS:   read_value = {16'b0, final_words};
      TIMEOUT_RESET: read_value = {19'b0, timeout_reset};
      TIMEOUT_CAL:   read_value = {19'b0, timeout_cal};
      TIMEOUT_SWEEP: read_value = {19'b0, timeout_sweep};
      TIMEOUT_EYE:   read_value = {19'b0, timeout_eye};
      TIMEOUT_FINAL: read_value = {19'b0, timeout_final};
      TIMEOUT_LOCK:  read_value = {19'b0, timeout_lock};
      ERROR_COUNT:   read_value = error_count;
      WORD_COUNT:    read_value = word_count;
      LEVELS:        read_value = levels;
      TRIMS:         read_value = trims;
      LINK:          read_value = {22'b0, no_signal, frozen, 6'b0, link_events};
      SIGNAL_WINDOW: read_value = {16'b0, signal_window};
      UNLOCKED:      read_value = unlocked_count;
      COMMAND:       read_value = '0;
      default: begin
        if (address >= CODE_RECORD && address < CODE_RECORD + 6'd8)
          read_value = {24'b0, code_edges[address[2:0]]};
        else begin
          read_value = '0;
          known = 1'b0;
        end
      end
    endcase
  end

  // read data is taken in the setup phase and held through the access phase
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      prdata       <= '0;
      access_error <= 1'b0;
    end else if (setup) begin
      prdata       <= pwrite ? 32'b0 : read_value;
      access_error <= !known;
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      start         <= 1'b1;
      manual        <= 1'b0;
      mission_lms   <= 1'b1;
      restart       <= 1'b0;
      clear_counts  <= 1'b0;
      manual_codes  <= '0;
      manual_refs   <= '0;
      // shifts in 1/256 code: levels 1/4 then 1/256, taps 1/8 then 1/256, gain 1/4 then 1/64.
      // the fine steps are this small because larger ones let the levels and taps wander across the
      // flat bottom of a sign-sign cost by more than 2 LSB
      steps_reg     <= 24'h26_0506;
      // target 40 (80 mV), dead band 2, gain every 16 words, gain from 32
      target        <= 8'd40;
      dead_band     <= 4'd2;
      gain_interval <= 8'd16;
      gain_init     <= 6'd32;
      // 64-word windows and 16 reset words. 8 words are left out of every count after a threshold
      // change, to cover the deserialiser's latency and the logic's own four register stages
      window_reg    <= 32'h0010_0840;
      cal_words     <= 16'd256;
      sweep_words   <= 16'd12288;
      coarse_words  <= 16'd2048;
      eye_words     <= 16'd256;
      final_words   <= 16'd32768;
      // time-outs in units of 16 words
      timeout_reset <= 13'd16;
      timeout_cal   <= 13'd288;
      timeout_sweep <= 13'd1536;
      timeout_eye   <= 13'd192;
      timeout_final <= 13'd4096;
      timeout_lock  <= 13'd256;
      signal_window <= 16'd64;
    end else begin
      restart      <= 1'b0;
      clear_counts <= 1'b0;
      if (write) begin
        case (address)
          CONTROL: begin
            start       <= pwdata[0];
            manual      <= pwdata[1];
            mission_lms <= pwdata[2];
          end
          COMMAND: begin
            restart      <= pwdata[0];
            clear_counts <= pwdata[1];
          end
          MANUAL_CODES:  manual_codes  <= {pwdata[29:24], pwdata[21:16], pwdata[13:8], pwdata[2:0]};
          MANUAL_REFS:   manual_refs   <= pwdata;
          STEPS:         steps_reg     <= pwdata[23:0];
          GAIN_LOOP: begin
            target        <= pwdata[7:0];
            dead_band     <= pwdata[11:8];
            gain_interval <= pwdata[23:16];
            gain_init     <= pwdata[29:24];
          end
          WINDOW:        window_reg    <= pwdata;
          CAL_WORDS:     cal_words     <= pwdata[15:0];
          SWEEP_WORDS:   sweep_words   <= pwdata[15:0];
          COARSE_WORDS:  coarse_words  <= pwdata[15:0];
          EYE_WORDS:     eye_words     <= pwdata[15:0];
          FINAL_WORDS:   final_words   <= pwdata[15:0];
          TIMEOUT_RESET: timeout_reset <= pwdata[12:0];
          TIMEOUT_CAL:   timeout_cal   <= pwdata[12:0];
          TIMEOUT_SWEEP: timeout_sweep <= pwdata[12:0];
          TIMEOUT_EYE:   timeout_eye   <= pwdata[12:0];
          TIMEOUT_FINAL: timeout_final <= pwdata[12:0];
          TIMEOUT_LOCK:  timeout_lock  <= pwdata[12:0];
          SIGNAL_WINDOW: signal_window <= pwdata[15:0];
          default: ;
        endcase
      end
    end
  end

  // sticky link events, each cleared by writing 1 to its bit
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      link_events <= '0;
    else
      link_events <= (link_events & ~((write && address == LINK) ? pwdata[1:0] : 2'b00)) | {lock_lost, signal_lost};
  end

  // words in mission mode while the checker is out of lock, saturating, so that an outage shows
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      unlocked_count <= '0;
    else if (clear_counts)
      unlocked_count <= '0;
    else if (count_unlocked && unlocked_count != 32'hffff_ffff)
      unlocked_count <= unlocked_count + 32'd1;
  end

  // bit errors and checked words in mission mode, both saturating
  assign error_sum = {1'b0, error_count} + 33'(bit_errors);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      error_count <= '0;
      word_count  <= '0;
    end else if (clear_counts) begin
      error_count <= '0;
      word_count  <= '0;
    end else if (count_word) begin
      error_count <= error_sum[32] ? 32'hffff_ffff : error_sum[31:0];
      if (word_count != 32'hffff_ffff)
        word_count <= word_count + 32'd1;
    end
  end

endmodule
