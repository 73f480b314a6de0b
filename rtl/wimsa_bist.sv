// March C- self-test

module wimsa_bist (
    input  logic        CLK,
    input  logic        BIST_GO,
    input  logic [15:0] Q,
    output logic        BIST_DONE,
    output logic        BIST_FAIL,
    output logic        CEN,
    output logic        WEN,
    output logic [3:0]  A,
    output logic [15:0] D
);

  // March elements, in order:
  //   0 up (w0), 1 up (r0, r0, w1), 2 up (r1, r1, w0),
  //   3 down (r0, w1), 4 down (r1, w0), 5 up (r0)
  // The second read of elements 1 and 2 catches a cell that the first read
  // flips while still returning the right data.
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  logic       armed;
  logic       running;
  logic       finishing;
  logic [2:0] element;
  logic [1:0] step;
  logic [3:0] address;
  logic       compare_pending;
  logic       compare_value;

  // Decode the current operation
  logic [1:0] last_step;
  logic       descending;
  logic       is_write;
  logic       read_value;
  logic       write_value;
  logic       last_address;
  logic       final_operation;

  always_comb begin
    case (element)
      3'd1, 3'd2: last_step = 2'd2;
      3'd3, 3'd4: last_step = 2'd1;
      default:    last_step = 2'd0;
    endcase
    descending      = (element == 3'd3) || (element == 3'd4);
    is_write        = (step == last_step) && (element != LAST_ELEMENT);
    read_value      = (element == 3'd2) || (element == 3'd4);
    write_value     = (element == 3'd1) || (element == 3'd3);
    last_address    = descending ? (address == 4'd0) : (address == 4'd15);
    final_operation = (element == LAST_ELEMENT) && (step == last_step) && last_address;
  end

  // Clock gate. With BIST_GO low the flip-flops below only reload their reset
  // state, so the clock reaches them while BIST_GO is high and for the one cycle
  // after it falls that takes them there; an idle self-test then loads the clock
  // with one latch and one AND gate instead of its flip-flops (supply current,
  // self-test idle). The latch is open while CLK is low, so the enable can only
  // change with CLK low and the gated clock has no glitch. A state other than
  // the reset state, such as one from power-up, keeps the clock on until the
  // next rising edge resets it.
  // In synthesis the gate is the kit's integrated clock-gating cell (the flow's
  // OPENROAD_CLKGATE with OPENROAD_CLKGATE defined), which the timing checks as a
  // gate on the rising edge rather than as a latch that borrows time.
  logic at_rest;
  logic clock_enable;
  logic gated_clk;

  assign at_rest = armed && !running && !finishing && (element == 3'd0) && (step == 2'd0) &&
                   (address == 4'd0) && !compare_pending && !compare_value && !BIST_DONE && !BIST_FAIL;
  assign clock_enable = BIST_GO || !at_rest;

`ifdef SYNTHESIS
  OPENROAD_CLKGATE clock_gate (.CK(CLK), .E(clock_enable), .GCK(gated_clk));
`else
  logic enable_latched;

  always_latch begin
    if (!CLK) enable_latched = clock_enable;
  end

  assign gated_clk = CLK && enable_latched;
`endif

  // Sequence and compare
  always_ff @(posedge gated_clk) begin
    if (!BIST_GO) begin
      armed           <= 1'b1;
      running         <= 1'b0;
      finishing       <= 1'b0;
      element         <= 3'd0;
      step            <= 2'd0;
      address         <= 4'd0;
      compare_pending <= 1'b0;
      compare_value   <= 1'b0;
      BIST_DONE       <= 1'b0;
      BIST_FAIL       <= 1'b0;
    end else begin
      // Start once for every rising BIST_GO
      if (armed) begin
        armed   <= 1'b0;
        running <= 1'b1;
      end

      // Advance to the next operation
      if (running) begin
        if (step != last_step) begin
          step <= step + 2'd1;
        end else begin
          step <= 2'd0;
          if (last_address) begin
            element <= element + 3'd1;
            address <= (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
          end else begin
            address <= descending ? address - 4'd1 : address + 4'd1;
          end
        end
        if (final_operation) begin
          running <= 1'b0;
        end
      end

      // Compare the read registered by the macro at the previous edge
      compare_pending <= running && !is_write;
      compare_value   <= read_value;
      if (compare_pending && (Q != {16{compare_value}})) begin
        BIST_FAIL <= 1'b1;
      end

      finishing <= running && final_operation;
      if (finishing) begin
        BIST_DONE <= 1'b1;
      end
    end
  end

  // Launch on the falling edge for half a cycle of setup and hold at the macro
  always_ff @(negedge gated_clk) begin
    CEN <= !running;
    WEN <= !(running && is_write);
    A   <= address;
    D   <= {16{write_value}};
  end

endmodule
