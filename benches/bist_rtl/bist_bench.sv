// Self-test RTL testbench

`timescale 1ns / 1ps

module wimsa_bist_bench;

  localparam real PERIOD = 20.0;

  // March C- length: 16 words times the 12 operations of its six elements
  localparam int WORDS        = 16;
  localparam int MARCH_OPS    = WORDS * (1 + 3 + 3 + 2 + 2 + 1);
  // The last read is registered 192 cycles after the start edge, and compared
  // with BIST_DONE rising one cycle later
  localparam int MARCH_CYCLES = MARCH_OPS + 1;

  // Fault kinds of the memory model
  localparam int STUCK_AT            = 1;
  localparam int TRANSITION          = 2;
  localparam int COUPLING_INVERSION  = 3;
  localparam int COUPLING_IDEMPOTENT = 4;
  localparam int READ_DISTURB        = 5;

  // Host modes
  localparam int HOST_IDLE     = 0;
  localparam int HOST_BUSY     = 1;
  localparam int HOST_SCRIPTED = 2;

  logic        clk;
  logic        clock_running = 1'b1;
  logic        clock_starts_high = 1'b0;
  logic        bist_go = 1'b0;
  logic        tm_stress = 1'b0;

  logic        host_cen = 1'b1;
  logic        host_wen = 1'b1;
  logic [3:0]  host_a = 4'd0;
  logic [15:0] host_d = 16'd0;
  int          host_mode = HOST_IDLE;
  logic [31:0] host_lfsr = 32'h1d2c_3b4a;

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
  logic [15:0] q;

  // Design under test and the macro's model behind the collar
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

  wimsa_memory_model memory (
      .CLK       (clk),
      .CEN       (macro_cen),
      .WEN       (macro_wen),
      .A         (macro_a),
      .D         (macro_d),
      .TM_STRESS (tm_stress),
      .Q         (q)
  );

  string clock_case;

  // Clock, stopped on request after its next falling edge
  initial begin
    if ($value$plusargs("case=%s", clock_case)) clock_starts_high = (clock_case == "handover_power_up_clock_high");
    clk = clock_starts_high;
    forever begin
      #(PERIOD / 2);
      if (clock_running || clk) clk = !clk;
    end
  end

  // Keep the functional pins busy with writes and reads from a fixed seed
  always @(negedge clk) begin
    if (host_mode == HOST_BUSY) begin
      host_lfsr = {host_lfsr[30:0], host_lfsr[31] ^ host_lfsr[21] ^ host_lfsr[1] ^ host_lfsr[0]};
      host_cen  = 1'b0;
      host_wen  = host_lfsr[3];
      host_a    = host_lfsr[7:4];
      host_d    = host_lfsr[31:16] ^ host_lfsr[15:0];
    end
  end

  // Reference March C- sequence
  logic       reference_write[MARCH_OPS];
  logic [3:0] reference_address[MARCH_OPS];
  logic       reference_value[MARCH_OPS];
  int         reference_element[MARCH_OPS];
  int         reference_step[MARCH_OPS];

  task automatic build_reference();
    int op;
    int steps;
    logic descending;
    op = 0;
    for (int element = 0; element < 6; element++) begin
      steps      = (element == 1 || element == 2) ? 3 : (element == 3 || element == 4) ? 2 : 1;
      descending = (element == 3 || element == 4);
      for (int index = 0; index < WORDS; index++) begin
        for (int step = 0; step < steps; step++) begin
          reference_write[op]   = (element != 5) && (step == steps - 1);
          reference_address[op] = descending ? 4'(WORDS - 1 - index) : 4'(index);
          if (reference_write[op])
            reference_value[op] = (element == 1 || element == 3);
          else
            reference_value[op] = (element == 2 || element == 4);
          reference_element[op] = element;
          reference_step[op]    = step;
          op++;
        end
      end
    end
  endtask

  // State of the monitors
  int    edge_index = -1;
  logic  go_at_last_edge = 1'bx;
  int    march_start = -1;
  real   march_start_time = 0.0;
  int    march_ops = 0;
  int    marches = 0;
  int    done_edge = -1;
  int    fail_edge = -1;
  logic  read_at_last_edge = 1'b0;
  string first_error = "";
  int    errors = 0;
  logic       logged_write[MARCH_OPS];
  logic [3:0] logged_address[MARCH_OPS];

  // Print the first few errors of a case and count the rest
  task automatic report_error(input string message);
    errors++;
    if (errors <= 4) $display("  error at cycle %0d: %s", edge_index, message);
    if (first_error == "") first_error = message;
  endtask

  // Judge every access that the macro registers
  always @(posedge clk) begin
    logic [21:0] registered;
    logic [21:0] from_host;
    logic [21:0] from_bist;
    logic        owner_is_bist;
    int          op;

    edge_index++;
    registered = {macro_cen, macro_wen, macro_a, macro_d};
    from_host  = {host_cen, host_wen, host_a, host_d};
    from_bist  = {bist_cen, bist_wen, bist_a, bist_d};

    // The compare at this edge must see a settled Q
    if (read_at_last_edge && ((^q) === 1'bx)) report_error("Q is unknown at a compare");
    read_at_last_edge = 1'b0;

    // The self-test leaves reset and starts its march
    if (bist_go === 1'b1 && go_at_last_edge === 1'b0) begin
      march_start      = edge_index;
      march_start_time = $realtime;
      march_ops        = 0;
      marches++;
      done_edge        = -1;
      fail_edge        = -1;
      if (bist_done !== 1'b0) report_error("BIST_DONE is not low at the start");
      if (bist_fail !== 1'b0) report_error("BIST_FAIL is not low at the start");
    end

    // The first edge after power-up has no rising edge before it to select from
    if (edge_index >= 1) begin
      if (((^registered) === 1'bx)) report_error("the macro registers unknown inputs");
      owner_is_bist = (go_at_last_edge === 1'b1);
      if (registered !== (owner_is_bist ? from_bist : from_host)) begin
        if (registered === from_host) report_error("the macro registers the functional pins during the self-test");
        else if (registered === from_bist) report_error("the macro registers the self-test while the functional pins are selected");
        else report_error("the macro registers a mix of functional and self-test inputs");
      end

      if (owner_is_bist && registered === from_bist && registered[21] === 1'b0) begin
        op = march_ops;
        march_ops++;
        if (march_start < 0 || op >= MARCH_OPS) begin
          report_error("the self-test accesses the macro outside its march");
        end else begin
          logged_write[op]   = (macro_wen === 1'b0);
          logged_address[op] = macro_a;
          if (edge_index != march_start + 1 + op) begin
            report_error($sformatf("operation %0d is registered at cycle %0d of the march, not %0d",
                                   op, edge_index - march_start, op + 1));
          end else if (macro_wen !== !reference_write[op] || macro_a !== reference_address[op]
                       || (reference_write[op] && macro_d !== {16{reference_value[op]}})) begin
            report_error($sformatf("operation %0d (element %0d) is a %s of address %0d, not a %s of address %0d",
                                   op, reference_element[op], operation_name(!macro_wen), macro_a,
                                   operation_name(reference_write[op]), reference_address[op]));
          end
        end
        read_at_last_edge = (macro_wen === 1'b1);
      end
    end

    go_at_last_edge = bist_go;
  end

  // Note the cycles at which BIST_DONE and BIST_FAIL rise
  always @(negedge clk) begin
    if (march_start >= 0 && done_edge < 0 && bist_done === 1'b1) done_edge = edge_index;
    if (march_start >= 0 && fail_edge < 0 && bist_fail === 1'b1) fail_edge = edge_index;
  end

  // Run one march and judge it. The watchdog allows the march's own cycle
  // count and is timed by the bench, not by CLK, so a stopped clock is
  // reported as a hang too.
  task automatic run_march(output string outcome, output int failing_op);
    int timing_before;
    int mode_before;
    int unknown_before;
    timing_before  = memory.timing_violations;
    mode_before    = memory.mode_violations;
    unknown_before = memory.unknown_accesses;
    failing_op     = -1;

    @(negedge clk);
    #(PERIOD / 4) bist_go = 1'b1;
    @(posedge clk);
    #(PERIOD / 4);

    while (done_edge < 0 && $realtime - march_start_time < (MARCH_CYCLES + 1) * PERIOD) #(PERIOD);

    if (done_edge < 0) begin
      outcome = "hang";
      return;
    end
    if (done_edge != march_start + MARCH_CYCLES) begin
      report_error($sformatf("BIST_DONE rises %0d cycles after the start, not %0d",
                             done_edge - march_start, MARCH_CYCLES));
    end

    // Read the sticky flag one cycle after BIST_DONE
    #(PERIOD);
    if (march_ops != MARCH_OPS) report_error($sformatf("the march made %0d operations, not %0d", march_ops, MARCH_OPS));
    if (memory.timing_violations != timing_before) report_error("setup or hold of the macro's inputs is violated");
    if (memory.mode_violations != mode_before) report_error("TM_STRESS changes while CLK is high");
    if (memory.unknown_accesses != unknown_before) report_error("the macro registers an unknown access");
    if (bist_fail === 1'b1) begin
      outcome = "BIST_FAIL high";
      // The compare at fail_edge judged the read registered one cycle before
      failing_op = fail_edge - march_start - 2;
    end else if (bist_fail === 1'b0) begin
      outcome = "BIST_FAIL low";
    end else begin
      outcome = "BIST_FAIL unknown";
    end
  endtask

  // Name an operation
  function automatic string operation_name(input logic write);
    if (write) return "write";
    return "read";
  endfunction

  // Describe a registered operation by its place in the reference march
  function automatic string describe_op(input int op);
    if (op < 0 || op >= MARCH_OPS || op >= march_ops) return $sformatf("operation %0d, outside the march", op);
    return $sformatf("operation %0d (element %0d, step %0d): %s of address %0d", op, reference_element[op],
                     reference_step[op] + 1, operation_name(logged_write[op]), logged_address[op]);
  endfunction

  function automatic logic is_repeated_read(input int op);
    return op >= 0 && op < MARCH_OPS && !reference_write[op] && reference_step[op] == 1
           && (reference_element[op] == 1 || reference_element[op] == 2);
  endfunction

  // Host accesses, each launched on the falling edge before its rising edge
  task automatic host_present(input logic cen, input logic wen, input logic [3:0] address,
                              input logic [15:0] data);
    @(negedge clk);
    host_cen = cen;
    host_wen = wen;
    host_a   = address;
    host_d   = data;
  endtask

  task automatic host_idle();
    host_present(1'b1, 1'b1, 4'd0, 16'd0);
  endtask

  // Check that a word and a read of it hold the expected data
  task automatic check_host_read(input logic [3:0] address, input logic [15:0] expected);
    host_present(1'b0, 1'b1, address, 16'd0);
    host_idle();
    @(posedge clk);
    if (q !== expected)
      report_error($sformatf("the functional read of address %0d gives %h, not %h", address, q, expected));
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Cases
  string case_names[] = '{
      "good_normal", "good_stress",
      "stuck_at_0", "stuck_at_1", "transition_rise", "transition_fall",
      "coupling_inversion_rise", "coupling_inversion_fall",
      "coupling_idempotent_rise", "coupling_idempotent_fall",
      "read_disturb_0", "read_disturb_1",
      "hang_go_held_low", "hang_clock_stopped",
      "restart_after_fail", "reset_mid_march",
      "go_low_pulse_no_rising_edge", "go_low_pulse_no_edge",
      "handover_after_march_high_phase", "handover_after_march_low_phase",
      "handover_power_up_clock_low", "handover_power_up_clock_high",
      "go_high_pulse_functional"
  };

  string case_name;
  string expected;
  string outcome;
  string first_outcome;
  string second_outcome;
  int    failing_op;
  logic  want_repeated_read;

  task automatic hold_reset();
    host_mode = HOST_BUSY;
    wait_cycles(2);
  endtask

  task automatic fault_case(input int kind, input int word, input int bit_index, input logic value,
                            input int source_word, input int source_bit, input logic source_value);
    memory.inject(kind, word, bit_index, value, source_word, source_bit, source_value);
    expected = "BIST_FAIL high";
    hold_reset();
    run_march(outcome, failing_op);
  endtask

  task automatic handover_after_march(input logic fall_in_high_phase);
    hold_reset();
    run_march(first_outcome, failing_op);
    if (first_outcome != "BIST_FAIL low") report_error({"the march before the hand-over ends with ", first_outcome});
    host_mode = HOST_SCRIPTED;

    // The first rising edge after the fall still takes the self-test's idle
    // outputs, so a write presented to it must not land. The second is the
    // first functional access.
    if (fall_in_high_phase) begin
      @(posedge clk);
      #(PERIOD / 4) bist_go = 1'b0;
      host_present(1'b0, 1'b0, 4'd6, 16'hffff);
    end else begin
      host_present(1'b0, 1'b0, 4'd6, 16'hffff);
      #(PERIOD / 4) bist_go = 1'b0;
    end
    host_present(1'b0, 1'b0, 4'd9, 16'h3c5a);
    host_idle();
    @(posedge clk);
    if (memory.words[9] !== 16'h3c5a) report_error("the first functional write does not land exactly");
    if (memory.words[6] !== 16'h0000) report_error("a write presented before the hand-over lands");
    check_host_read(4'd9, 16'h3c5a);
    check_host_read(4'd6, 16'h0000);
    outcome = "host access exact";
  endtask

  task automatic handover_power_up();
    host_mode = HOST_SCRIPTED;
    @(posedge clk);
    host_present(1'b0, 1'b0, 4'd3, 16'ha5c3);
    host_present(1'b0, 1'b0, 4'd12, 16'h0ff0);
    host_idle();
    @(posedge clk);
    if (memory.words[3] !== 16'ha5c3 || memory.words[12] !== 16'h0ff0)
      report_error("the first functional writes do not land exactly");
    check_host_read(4'd3, 16'ha5c3);
    check_host_read(4'd12, 16'h0ff0);
    outcome = "host access exact";
  endtask

  initial begin
    build_reference();
    if ($test$plusargs("list")) begin
      foreach (case_names[index]) $display("case %s", case_names[index]);
      $finish;
    end
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("no case given");
      $finish;
    end
    want_repeated_read = 1'b0;
    failing_op         = -1;
    expected           = "BIST_FAIL low";
    outcome            = "";
    $display("case %s", case_name);

    // Good memory in both modes
    if (case_name == "good_normal") begin
      hold_reset();
      run_march(outcome, failing_op);
    end else if (case_name == "good_stress") begin
      tm_stress = 1'b1;
      hold_reset();
      run_march(outcome, failing_op);

    // Stuck-at, transition and coupling faults
    end else if (case_name == "stuck_at_0") begin
      fault_case(STUCK_AT, 7, 3, 1'b0, 0, 0, 1'b0);
    end else if (case_name == "stuck_at_1") begin
      fault_case(STUCK_AT, 0, 15, 1'b1, 0, 0, 1'b0);
    end else if (case_name == "transition_rise") begin
      fault_case(TRANSITION, 15, 0, 1'b1, 0, 0, 1'b0);
    end else if (case_name == "transition_fall") begin
      fault_case(TRANSITION, 8, 9, 1'b0, 0, 0, 1'b0);
    end else if (case_name == "coupling_inversion_rise") begin
      fault_case(COUPLING_INVERSION, 11, 5, 1'b0, 2, 5, 1'b1);
    end else if (case_name == "coupling_inversion_fall") begin
      fault_case(COUPLING_INVERSION, 6, 14, 1'b0, 13, 1, 1'b0);
    end else if (case_name == "coupling_idempotent_rise") begin
      fault_case(COUPLING_IDEMPOTENT, 5, 12, 1'b1, 10, 3, 1'b1);
    end else if (case_name == "coupling_idempotent_fall") begin
      fault_case(COUPLING_IDEMPOTENT, 14, 8, 1'b0, 1, 8, 1'b0);

    // A cell that flips after a correct read, caught by the repeated read
    end else if (case_name == "read_disturb_0") begin
      want_repeated_read = 1'b1;
      fault_case(READ_DISTURB, 4, 6, 1'b0, 0, 0, 1'b0);
    end else if (case_name == "read_disturb_1") begin
      want_repeated_read = 1'b1;
      fault_case(READ_DISTURB, 12, 11, 1'b1, 0, 0, 1'b0);

    // Watchdog: the march cannot finish
    end else if (case_name == "hang_go_held_low") begin
      expected = "hang";
      hold_reset();
      fork
        begin
          wait_cycles(60);
          #(PERIOD / 4) bist_go = 1'b0;
        end
      join_none
      run_march(outcome, failing_op);
    end else if (case_name == "hang_clock_stopped") begin
      expected = "hang";
      hold_reset();
      fork
        begin
          wait_cycles(60);
          clock_running = 1'b0;
        end
      join_none
      run_march(outcome, failing_op);

    // Restart after a failing march, with BIST_FAIL cleared by the reset
    end else if (case_name == "restart_after_fail") begin
      expected = "BIST_FAIL high, cleared, BIST_FAIL low";
      memory.inject(STUCK_AT, 9, 2, 1'b1, 0, 0, 1'b0);
      hold_reset();
      run_march(first_outcome, failing_op);
      @(negedge clk);
      #(PERIOD / 4) bist_go = 1'b0;
      @(posedge clk);
      #(PERIOD / 4);
      // Drop the fault, so the second march must pass
      memory.clear_fault();
      outcome = {first_outcome, (bist_done === 1'b0 && bist_fail === 1'b0) ? ", cleared, " : ", not cleared, "};
      run_march(second_outcome, failing_op);
      outcome = {outcome, second_outcome};
      failing_op = -1;

    // A low pulse over one rising edge, and no falling edge, in mid-march
    // restarts the march.
    end else if (case_name == "reset_mid_march") begin
      hold_reset();
      fork
        begin
          wait_cycles(70);
          @(negedge clk);
          #(PERIOD / 4) bist_go = 1'b0;
          @(posedge clk);
          #(PERIOD / 4) bist_go = 1'b1;
        end
      join_none
      run_march(outcome, failing_op);
      if (marches != 2) report_error($sformatf("%0d marches started, not 2", marches));

    // A low pulse over a falling edge and no rising edge is ignored
    end else if (case_name == "go_low_pulse_no_rising_edge") begin
      hold_reset();
      fork
        begin
          wait_cycles(70);
          #(PERIOD / 4) bist_go = 1'b0;
          #(PERIOD / 2) bist_go = 1'b1;
        end
      join_none
      run_march(outcome, failing_op);
      if (marches != 1) report_error($sformatf("%0d marches started, not 1", marches));

    // A low pulse inside one high phase is ignored
    end else if (case_name == "go_low_pulse_no_edge") begin
      hold_reset();
      fork
        begin
          wait_cycles(70);
          #(PERIOD / 8) bist_go = 1'b0;
          #(PERIOD / 4) bist_go = 1'b1;
        end
      join_none
      run_march(outcome, failing_op);
      if (marches != 1) report_error($sformatf("%0d marches started, not 1", marches));

    // Hand-over to the functional pins
    end else if (case_name == "handover_after_march_high_phase") begin
      expected = "host access exact";
      handover_after_march(1'b1);
    end else if (case_name == "handover_after_march_low_phase") begin
      expected = "host access exact";
      handover_after_march(1'b0);
    end else if (case_name == "handover_power_up_clock_low") begin
      expected = "host access exact";
      handover_power_up();
    end else if (case_name == "handover_power_up_clock_high") begin
      expected = "host access exact";
      handover_power_up();

    // A high pulse over a falling edge and no rising edge, in functional
    // mode, neither starts the self-test nor takes a functional access.
    end else if (case_name == "go_high_pulse_functional") begin
      expected = "host access exact";
      host_mode = HOST_SCRIPTED;
      wait_cycles(2);
      fork
        begin
          wait_cycles(9);
          #(PERIOD / 4) bist_go = 1'b1;
          #(PERIOD / 2) bist_go = 1'b0;
        end
      join_none
      for (int word = 0; word < WORDS; word++) host_present(1'b0, 1'b0, 4'(word), {4{4'(word)}} ^ 16'h5a5a);
      host_idle();
      for (int word = 0; word < WORDS; word++) check_host_read(4'(word), {4{4'(word)}} ^ 16'h5a5a);
      if (marches != 0) report_error("the self-test starts");
      if (bist_done !== 1'b0) report_error("BIST_DONE is not low");
      outcome = "host access exact";

    end else begin
      $display("unknown case %s", case_name);
      $finish;
    end

    // Judge the case
    if (failing_op >= 0) $display("  first miscompare after %s", describe_op(failing_op));
    if (want_repeated_read && outcome == "BIST_FAIL high" && !is_repeated_read(failing_op))
      report_error("the miscompare is not at a repeated read");
    if (memory.timing_violations != 0) report_error("setup or hold of the macro's inputs is violated");
    if (memory.mode_violations != 0) report_error("TM_STRESS changes while CLK is high");
    if (errors > 4) $display("  %0d more errors", errors - 4);
    if (first_error != "") begin
      $display("  outcome without the errors: %s", outcome);
      outcome = {"error: ", first_error};
    end
    $display("verdict %s %s | expected %s | outcome %s", case_name, (outcome == expected) ? "PASS" : "MISS",
             expected, outcome);
    $finish;
  end

endmodule
