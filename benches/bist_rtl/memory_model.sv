// Wimsa macro behavioural model

`timescale 1ns / 1ps

module wimsa_memory_model #(
    parameter real CLOCK_TO_Q = 8.0,
    parameter real Q_HOLD     = 1.0,
    parameter real SETUP      = 5.0,
    parameter real HOLD       = 5.0
) (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        TM_STRESS,
    output logic [15:0] Q
);

  // Fault kinds
  localparam int NO_FAULT            = 0;
  localparam int STUCK_AT            = 1;
  localparam int TRANSITION          = 2;
  localparam int COUPLING_INVERSION  = 3;
  localparam int COUPLING_IDEMPOTENT = 4;
  localparam int READ_DISTURB        = 5;

  // Fault in force, set by the testbench through inject and clear_fault
  int   fault_kind = NO_FAULT;
  int   victim_word;
  int   victim_bit;
  int   aggressor_word;
  int   aggressor_bit;
  logic aggressor_value;
  logic fault_value;

  logic [15:0] words[16];

  // Counters that the testbench reads
  int   unknown_accesses   = 0;
  int   timing_violations  = 0;
  int   mode_violations    = 0;
  real  last_input_change  = -1.0e9;
  real  last_rising_edge   = -1.0e9;

  initial begin
    Q = 'x;
    for (int word = 0; word < 16; word++) words[word] = 'x;
  end

  task automatic inject(input int kind, input int word, input int bit_index, input logic value,
                        input int source_word, input int source_bit, input logic source_value);
    fault_kind      = kind;
    victim_word     = word;
    victim_bit      = bit_index;
    fault_value     = value;
    aggressor_word  = source_word;
    aggressor_bit   = source_bit;
    aggressor_value = source_value;
  endtask

  task automatic clear_fault();
    fault_kind = NO_FAULT;
  endtask

  // Write one word through the fault in force
  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    logic [15:0] old_word;
    logic [15:0] new_word;
    old_word = words[address];
    new_word = data;

    if (address == victim_word[3:0]) begin
      case (fault_kind)
        STUCK_AT: new_word[victim_bit] = fault_value;
        TRANSITION:
          if (old_word[victim_bit] === !fault_value && data[victim_bit] === fault_value)
            new_word[victim_bit] = old_word[victim_bit];
        default: ;
      endcase
    end
    words[address] = new_word;

    // Coupling from an aggressor transition to a cell of another word
    if ((fault_kind == COUPLING_INVERSION || fault_kind == COUPLING_IDEMPOTENT)
        && address == aggressor_word[3:0]
        && old_word[aggressor_bit] === !aggressor_value
        && new_word[aggressor_bit] === aggressor_value) begin
      if (fault_kind == COUPLING_INVERSION)
        words[victim_word][victim_bit] = !words[victim_word][victim_bit];
      else
        words[victim_word][victim_bit] = fault_value;
    end
  endtask

  // Read one word through the fault in force
  task automatic read_word(input logic [3:0] address, output logic [15:0] data);
    data = words[address];
    if (address == victim_word[3:0]) begin
      case (fault_kind)
        STUCK_AT: data[victim_bit] = fault_value;
        READ_DISTURB:
          if (words[address][victim_bit] === fault_value)
            words[address][victim_bit] = !fault_value;
        default: ;
      endcase
    end
  endtask

  // Register the inputs and access the array
  always @(posedge CLK) begin
    logic [15:0] data;
    last_rising_edge = $realtime;
    if ($realtime - last_input_change < SETUP) timing_violations++;

    if (CEN === 1'b1) begin
      // deselected, Q held
    end else if (CEN === 1'b0 && (^{WEN, A}) !== 1'bx) begin
      if (WEN === 1'b0) begin
        write_word(A, D);
      end else begin
        read_word(A, data);
        Q <= #(Q_HOLD) 'x;
        Q <= #(CLOCK_TO_Q) data;
      end
    end else begin
      // An unknown enable, address or operation may touch every word
      unknown_accesses++;
      for (int word = 0; word < 16; word++) words[word] = 'x;
      Q <= #(Q_HOLD) 'x;
    end
  end

  // Check setup and hold of the registered inputs
  always @(CEN or WEN or A or D) begin
    last_input_change = $realtime;
    if ($realtime - last_rising_edge < HOLD) timing_violations++;
  end

  // TM_STRESS may change only while CLK is low
  always @(TM_STRESS) begin
    if (CLK === 1'b1) mode_violations++;
  end

endmodule
