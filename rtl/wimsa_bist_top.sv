// Self-test with its collar

module wimsa_bist_top (
    input  logic        CLK,
    input  logic        BIST_GO,
    output logic        BIST_DONE,
    output logic        BIST_FAIL,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [15:0] Q,
    output logic        MACRO_CEN,
    output logic        MACRO_WEN,
    output logic [3:0]  MACRO_A,
    output logic [15:0] MACRO_D
);

  logic        bist_cen;
  logic        bist_wen;
  logic [3:0]  bist_a;
  logic [15:0] bist_d;

  wimsa_bist bist (
      .CLK       (CLK),
      .BIST_GO   (BIST_GO),
      .Q         (Q),
      .BIST_DONE (BIST_DONE),
      .BIST_FAIL (BIST_FAIL),
      .CEN       (bist_cen),
      .WEN       (bist_wen),
      .A         (bist_a),
      .D         (bist_d)
  );

  wimsa_collar collar (
      .CLK       (CLK),
      .BIST_GO   (BIST_GO),
      .CEN       (CEN),
      .WEN       (WEN),
      .A         (A),
      .D         (D),
      .BIST_CEN  (bist_cen),
      .BIST_WEN  (bist_wen),
      .BIST_A    (bist_a),
      .BIST_D    (bist_d),
      .MACRO_CEN (MACRO_CEN),
      .MACRO_WEN (MACRO_WEN),
      .MACRO_A   (MACRO_A),
      .MACRO_D   (MACRO_D)
  );

endmodule
