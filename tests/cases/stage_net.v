// Netlist matching tests/cases/stage_net.spef, for the OpenSTA read check.
module stage (a, y1, y2, y3);
  input a;
  output y1, y2, y3;
  wire n_stage;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u0 (.A(a), .Y(n_stage));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u1 (.A(n_stage), .Y(y1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (.A(n_stage), .Y(y2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u3 (.A(n_stage), .Y(y3));
endmodule
