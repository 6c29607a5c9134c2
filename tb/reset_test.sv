`timescale 1ns / 1ps

module reset_test;

  logic        wclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;
  logic [31:0] data = 32'h0;
  logic [31:0] err = 32'h0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [2:0]  boost;
  logic [5:0]  gain, h1, h2;
  logic [7:0]  ref_data_even, ref_data_odd, ref_error_even, ref_error_odd;
  logic        locked, failed;
  logic [3:0]  state;

  rx_logic dut (.*);

  // 437.5 MHz
  always #1.143 wclk = !wclk;

  // one flag for each output port, set when any of its bits is ever x or z
  logic [13:0] unknown = '0;
  integer count;

  task automatic check(input integer index, input string name, input logic unknown_bits);
    if (unknown_bits) begin
      $display("unknown output %s at %0t", name, $time);
      unknown[index] = 1'b1;
    end
  endtask

  task automatic check_outputs;
    check(0, "prdata", $isunknown(prdata));
    check(1, "pready", $isunknown(pready));
    check(2, "pslverr", $isunknown(pslverr));
    check(3, "boost", $isunknown(boost));
    check(4, "gain", $isunknown(gain));
    check(5, "h1", $isunknown(h1));
    check(6, "h2", $isunknown(h2));
    check(7, "ref_data_even", $isunknown(ref_data_even));
    check(8, "ref_data_odd", $isunknown(ref_data_odd));
    check(9, "ref_error_even", $isunknown(ref_error_even));
    check(10, "ref_error_odd", $isunknown(ref_error_odd));
    check(11, "locked", $isunknown(locked));
    check(12, "failed", $isunknown(failed));
    check(13, "state", $isunknown(state));
  endtask

  initial begin
    // reset asserted between clock edges, before any edge has run
    #0.3 rst_n = 1'b0;
    #0.3 check_outputs();

    repeat (4) @(posedge wclk);
    #0.3 check_outputs();

    // released near an edge, then every output once the synchroniser has let go
    @(negedge wclk) rst_n = 1'b1;
    repeat (3) @(posedge wclk);
    #0.3 check_outputs();

    // a read in the access phase drives prdata and pslverr
    @(negedge wclk) begin
      psel  = 1'b1;
      paddr = 8'h04;
    end
    @(negedge wclk) penable = 1'b1;
    #0.3 check_outputs();
    @(negedge wclk) begin
      psel    = 1'b0;
      penable = 1'b0;
    end

    repeat (64) @(posedge wclk);
    #0.3 check_outputs();

    count = 0;
    for (int i = 0; i < 14; i++)
      count = count + unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
