// ==============================================================================
// gain_ctrl_reset_tb.sv  -  unknown outputs after reset
// ==============================================================================
`timescale 1ns / 1ps

module gain_ctrl_reset_tb;

  logic gain0, gain1, load, rst_n, settle;
  wire  en1, en1_b, en2, en2_b, en3, en3_b, settle_o, settle_o_b;

  gain_ctrl dut (
    .gain0(gain0), .gain1(gain1), .load(load), .rst_n(rst_n), .settle(settle),
    .en1(en1), .en1_b(en1_b), .en2(en2), .en2_b(en2_b), .en3(en3), .en3_b(en3_b),
    .settle_o(settle_o), .settle_o_b(settle_o_b)
  );

  int unknowns = 0;

  task automatic check(input string step);
    logic [7:0] seen;
    #10;
    seen = {en1, en1_b, en2, en2_b, en3, en3_b, settle_o, settle_o_b};
    if ($isunknown(seen)) begin
      unknowns += $countbits(seen, 1'bx, 1'bz);
      $display("UNKNOWN %0t %s: outputs %b (order en1 en1_b en2 en2_b en3 en3_b settle_o settle_o_b)",
               $realtime, step, seen);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // Every input starts unknown, as at power-up, and reset arrives first.
    #100;
    rst_n = 1'b0;
    check("reset with every other input unknown");

    load = 1'b1;
    check("load rises during reset");
    load = 1'b0;
    settle = 1'b0;
    check("load and settle low during reset");
    #500;
    rst_n = 1'b1;
    check("reset released, gain still unknown");

    settle = 1'b1;
    check("settle asserted");
    settle = 1'b0;
    check("settle released");

    {gain1, gain0} = 2'b11;
    check("gain driven");
    #500;
    load = 1'b1;
    check("first load");
    #500;
    load = 1'b0;
    check("load low");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
