// agwire_ro_lap: the reference ring oscillator cut open at stage 0's input,
// written by agwire.ro.design from ro.toml.  lap_in drives stage 0; lap_out is the
// net n6 that closed the ring.  The lap is timed from lap_in to lap_out.
module agwire_ro_lap (sleep, out, lap_in, lap_out);
  input sleep;
  input lap_in;
  output out;
  output lap_out;
  wire n0;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire tie_lo;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 s0 (.A(lap_in), .SLEEP(sleep), .X(n0));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 s1 (.A(n0), .Y(n1));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 s2 (.A(n1), .SLEEP(sleep), .X(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 s3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 s4 (.A(n3), .SLEEP(tie_lo), .X(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 s5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_4 s6 (.A(n5), .X(lap_out));
  sky130_fd_sc_hd__lpflow_isobufsrc_8 tap (.A(lap_out), .SLEEP(sleep), .X(out));
  sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(tie_lo));
endmodule
