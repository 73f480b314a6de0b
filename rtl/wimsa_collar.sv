// Self-test input collar

module wimsa_collar (
    input  logic        CLK,
    input  logic        BIST_GO,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        BIST_CEN,
    input  logic        BIST_WEN,
    input  logic [3:0]  BIST_A,
    input  logic [15:0] BIST_D,
    output logic        MACRO_CEN,
    output logic        MACRO_WEN,
    output logic [3:0]  MACRO_A,
    output logic [15:0] MACRO_D
);

  logic go_sampled;
  logic select;

  // Sample BIST_GO at the rising edge, as the self-test does, and launch the
  // select from that sample on the falling edge with the self-test's outputs.
  // A BIST_GO pulse that spans no rising edge then moves neither, and the macro
  // takes the self-test's outputs exactly when BIST_GO was high at the rising
  // edge before. BIST_GO must stay low over at least one rising edge.
  // Functional accesses follow the hand-over rule (datasheet, Self-test).
  always_ff @(posedge CLK) begin
    go_sampled <= BIST_GO;
  end

  always_ff @(negedge CLK) begin
    select <= go_sampled;
  end

  assign MACRO_CEN = select ? BIST_CEN : CEN;
  assign MACRO_WEN = select ? BIST_WEN : WEN;
  assign MACRO_A   = select ? BIST_A   : A;
  assign MACRO_D   = select ? BIST_D   : D;

endmodule
