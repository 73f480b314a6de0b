/* Gate-level toggle flip-flop, written as Yosys writes a flat netlist */

(* top =  1  *)
module toggle(CLK, Q, QN);
  input CLK;
  wire CLK;
  output [0:0] Q;
  wire [0:0] Q;
  output QN;
  wire QN;
  (* src = "toggle.sv:4" *)
  wire \state.next ;
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(CLK),
    .D(\state.next ),
    .Q(Q[0])
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(Q[0]),
    .Y(\state.next )
  );
  assign QN = \state.next ;
endmodule
