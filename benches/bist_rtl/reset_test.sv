// Self-test reset test

`timescale 1ns / 1ps

module wimsa_bist_reset_test;

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        bist_go = 1'b0;
  logic [15:0] q = 'x;

  // Functional pins driven from power-up
  logic        host_cen = 1'b1;
  logic        host_wen = 1'b0;
  logic [3:0]  host_a = 4'd5;
  logic [15:0] host_d = 16'h5a5a;

  logic        bist_done;
  logic        bist_fail;
  logic        bist_cen;
  logic        bist_wen;
  logic [3:0]  bist_a;
  logic [15:0] bist_d;
  logic        macro_cen;
  logic        macro_wen;
  logic [3:0]  macro_a;
  logic [15:0] macro_d;
  logic [23:0] cosim_out;

  wimsa_bist_top dut (
      .CLK       (clk),
      .BIST_GO   (bist_go),
      .BIST_DONE (bist_done),
      .BIST_FAIL (bist_fail),
      .CEN       (host_cen),
      .WEN       (host_wen),
      .A         (host_a),
      .D         (host_d),
      .Q         (q),
      .MACRO_CEN (macro_cen),
      .MACRO_WEN (macro_wen),
      .MACRO_A   (macro_a),
      .MACRO_D   (macro_d)
  );

  // Outputs of the self-test itself, ahead of the collar
  assign bist_cen = dut.bist_cen;
  assign bist_wen = dut.bist_wen;
  assign bist_a   = dut.bist_a;
  assign bist_d   = dut.bist_d;

  // The model that ngspice runs through d_cosim
  wimsa_bist_cosim cosim (
      .in  ({clk, bist_go, q}),
      .out (cosim_out)
  );

  always #(PERIOD / 2) clk = !clk;

  // Every output bit, each counted once however often it is unknown
  localparam int WIDTH = 24 + 22 + 24;
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] ever_unknown = '0;
  int               samples = 0;

  assign outputs = {bist_done, bist_fail, bist_cen, bist_wen, bist_a, bist_d,
                    macro_cen, macro_wen, macro_a, macro_d, cosim_out};

  task automatic sample();
    for (int index = 0; index < WIDTH; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) ever_unknown[index] = 1'b1;
    end
    samples++;
  endtask

  function automatic string bit_name(input int index);
    if (index == 69) return "bist.BIST_DONE";
    if (index == 68) return "bist.BIST_FAIL";
    if (index == 67) return "bist.CEN";
    if (index == 66) return "bist.WEN";
    if (index >= 62) return $sformatf("bist.A[%0d]", index - 62);
    if (index >= 46) return $sformatf("bist.D[%0d]", index - 46);
    if (index == 45) return "collar.MACRO_CEN";
    if (index == 44) return "collar.MACRO_WEN";
    if (index >= 40) return $sformatf("collar.MACRO_A[%0d]", index - 40);
    if (index >= 24) return $sformatf("collar.MACRO_D[%0d]", index - 24);
    return $sformatf("cosim.out[%0d]", index);
  endfunction

  initial begin
    int unknown;

    // Reset: BIST_GO low over the rising edge at 10 ns and the falling edge at 20 ns
    @(posedge clk);
    @(negedge clk);
    #1;

    // Sample every half cycle, first with BIST_GO low, then over the first
    // writes of a march, which need no read data.
    repeat (16) begin
      sample();
      #(PERIOD / 2);
    end
    bist_go = 1'b1;
    repeat (24) begin
      sample();
      #(PERIOD / 2);
    end

    unknown = 0;
    for (int index = 0; index < WIDTH; index++) begin
      if (ever_unknown[index]) begin
        unknown++;
        $display("  unknown after reset: %s", bit_name(index));
      end
    end
    $display("reset verdict: %0d unknown of %0d output bits, %0d samples", unknown, WIDTH, samples);
    $finish;
  end

endmodule
