// ==============================================================================
// gain_ctrl.sv  -  gain register, settle gate and decoder
// ==============================================================================
module gain_ctrl (
  input  logic gain0,
  input  logic gain1,
  input  logic load,
  input  logic rst_n,
  input  logic settle,
  output logic en1,
  output logic en1_b,
  output logic en2,
  output logic en2_b,
  output logic en3,
  output logic en3_b,
  output logic settle_o,
  output logic settle_o_b
);

  logic q0, q1;

  // gain register, cleared to 0 dB
  always_ff @(posedge load or negedge rst_n) begin
    if (!rst_n) begin
      q0 <= 1'b0;
      q1 <= 1'b0;
    end else begin
      q0 <= gain0;
      q1 <= gain1;
    end
  end

  // settle gate
  assign settle_o   = settle | ~rst_n;
  assign settle_o_b = ~settle_o;

  // thermometer decoder
  assign en1   = q0 | q1;
  assign en2   = q1;
  assign en3   = q0 & q1;
  assign en1_b = ~en1;
  assign en2_b = ~en2;
  assign en3_b = ~en3;

endmodule
