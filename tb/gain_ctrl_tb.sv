// ==============================================================================
// gain_ctrl_tb.sv  -  self-checking testbench of the gain register
// ==============================================================================
`timescale 1ns / 1ps

module gain_ctrl_tb;

  localparam real HALF_PERIOD = 500.0;  // load at 1 MHz

  logic gain0, gain1, load, rst_n, settle;
  wire  en1, en1_b, en2, en2_b, en3, en3_b, settle_o, settle_o_b;

  gain_ctrl dut (
    .gain0(gain0), .gain1(gain1), .load(load), .rst_n(rst_n), .settle(settle),
    .en1(en1), .en1_b(en1_b), .en2(en2), .en2_b(en2_b), .en3(en3), .en3_b(en3_b),
    .settle_o(settle_o), .settle_o_b(settle_o_b)
  );

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // The code is a number of enabled capacitor units, and each enable is a comparison with it.
  int unsigned code = 0;

  always @(posedge load or negedge rst_n)
    if (rst_n === 1'b0)
      code = 0;
    else
      code = 2 * gain1 + gain0;

  function automatic logic [7:0] expected();
    logic settling;
    settling = settle || !rst_n;
    return {code >= 1, code < 1, code >= 2, code < 2, code >= 3, code < 3, settling, !settling};
  endfunction

  // ----------------------------------------------------------------------------
  // Checking
  // ----------------------------------------------------------------------------
  int failures = 0;
  int checks = 0;
  string step = "start";

  task automatic check();
    logic [7:0] seen, want;
    #10;
    seen = {en1, en1_b, en2, en2_b, en3, en3_b, settle_o, settle_o_b};
    want = expected();
    checks++;
    if (seen !== want) begin
      failures++;
      $display("FAIL %0t %s: gain=%b%b load=%b rst_n=%b settle=%b code=%0d outputs %b, expected %b",
               $realtime, step, gain1, gain0, load, rst_n, settle, code, seen, want);
      $display("     (order en1 en1_b en2 en2_b en3 en3_b settle_o settle_o_b)");
    end
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  task automatic set_gain(input int unsigned value);
    {gain1, gain0} = value[1:0];
    check();
  endtask

  task automatic load_edge();
    #(HALF_PERIOD);
    load = 1'b1;
    check();
    #(HALF_PERIOD);
    load = 1'b0;
    check();
  endtask

  task automatic load_code(input int unsigned value);
    set_gain(value);
    load_edge();
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    check();
    #(HALF_PERIOD);
    rst_n = 1'b1;
    check();
  endtask

  int seed = 20240611;
  int unsigned draw;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // power-up reset
    step = "power-up reset";
    {gain1, gain0} = 2'b00;
    {load, settle} = 2'b00;
    #1;
    rst_n = 1'b0;
    check();
    #(HALF_PERIOD);
    rst_n = 1'b1;
    check();

    // every code from every code
    step = "code to code";
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        load_code(from);
        load_code(to);
      end

    // gain moves without a rising edge
    step = "no edge";
    load_code(3);
    set_gain(0);
    set_gain(1);
    #(HALF_PERIOD);
    load = 1'b1;
    check();
    set_gain(2);
    set_gain(0);
    #(HALF_PERIOD);
    load = 1'b0;
    check();
    set_gain(1);

    // reset between loads
    step = "reset between loads";
    for (int value = 0; value < 4; value++) begin
      load_code(value);
      reset_pulse();
      load_code(3 - value);
    end

    // reset during a load
    step = "reset while load is high";
    for (int value = 1; value < 4; value++) begin
      load_code(value);
      set_gain(3 - value);
      #(HALF_PERIOD);
      load = 1'b1;
      check();
      rst_n = 1'b0;
      check();
      #(HALF_PERIOD);
      load = 1'b0;
      check();
      rst_n = 1'b1;
      check();
    end

    step = "load edges during reset";
    load_code(3);
    rst_n = 1'b0;
    check();
    for (int value = 0; value < 4; value++)
      load_code(value);
    rst_n = 1'b1;
    check();
    load_code(2);

    step = "reset released while load is high";
    rst_n = 1'b0;
    check();
    load = 1'b1;
    check();
    rst_n = 1'b1;
    check();
    set_gain(3);
    load = 1'b0;
    check();
    load_edge();

    // settle in every code, and with reset
    step = "settle";
    for (int value = 0; value < 4; value++) begin
      load_code(value);
      settle = 1'b1;
      check();
      load_code(3 - value);
      rst_n = 1'b0;
      check();
      rst_n = 1'b1;
      check();
      settle = 1'b0;
      check();
    end

    // random sequence, fixed seed
    step = "random";
    for (int index = 0; index < 2000; index++) begin
      draw = $random(seed);
      case (draw % 8)
        0, 1, 2: load = ~load;
        3:       {gain1, gain0} = draw[9:8];
        4:       settle = ~settle;
        5:       rst_n = (draw[12:10] != 0);
        default: {gain1, gain0} = draw[5:4];
      endcase
      check();
      #(HALF_PERIOD / 2);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
