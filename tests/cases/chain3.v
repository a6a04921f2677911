// Three lpflow_clkinvkapwr_2 in an open chain: in -> X1 -> n1 -> X2 -> n2 -> X3 -> out.
// Stage-net parasitics: tests/cases/chain3.spef (written by agwire.chain.write_spef).
module chain3 (in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 X1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 X2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 X3 (.A(n2), .Y(out));
endmodule
