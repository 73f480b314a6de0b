// Self-test wrapper for d_cosim

module wimsa_bist_cosim (
    input  logic [17:0] in,
    output logic [23:0] out
);

  logic        bist_cen;
  logic        bist_wen;
  logic [3:0]  bist_a;
  logic [15:0] bist_d;
  logic        bist_done;
  logic        bist_fail;
  logic        macro_cen;
  logic        macro_wen;
  logic [3:0]  macro_a;
  logic [15:0] macro_d;

  // Map one vector each way, because vlnggen reorders separate ports.
  // d_cosim numbers the bits from the most significant one down.
  wire        clk     = in[17];
  wire        bist_go = in[16];
  wire [15:0] q       = in[15:0];

  assign out = {bist_done, bist_fail, macro_cen, macro_wen, macro_a, macro_d};

  wimsa_bist bist (
      .CLK       (clk),
      .BIST_GO   (bist_go),
      .Q         (q),
      .BIST_DONE (bist_done),
      .BIST_FAIL (bist_fail),
      .CEN       (bist_cen),
      .WEN       (bist_wen),
      .A         (bist_a),
      .D         (bist_d)
  );

  // Hold the functional pins idle. The shim sets an input bit with a 32-bit
  // shift, so the input vector cannot carry them as well.
  wimsa_collar collar (
      .CLK       (clk),
      .BIST_GO   (bist_go),
      .CEN       (1'b1),
      .WEN       (1'b1),
      .A         (4'd0),
      .D         (16'd0),
      .BIST_CEN  (bist_cen),
      .BIST_WEN  (bist_wen),
      .BIST_A    (bist_a),
      .BIST_D    (bist_d),
      .MACRO_CEN (macro_cen),
      .MACRO_WEN (macro_wen),
      .MACRO_A   (macro_a),
      .MACRO_D   (macro_d)
  );

endmodule
