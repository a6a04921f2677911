// One instance of each of the six Agwire cells, every pin on its own port
// (<instance>_<pin>), so OpenSTA can time each arc from port to port with
// the side input left unknown or set by case analysis (tests/test_sta.py).
module lpflow6 (iso0p_A, iso0p_SLEEP, iso0p_X, iso1p_A, iso1p_SLEEP, iso1p_X,
                src1_A, src1_SLEEP, src1_X, src8_A, src8_SLEEP, src8_X,
                clkbuf_A, clkbuf_X, clkinv_A, clkinv_Y);
  input iso0p_A, iso0p_SLEEP, iso1p_A, iso1p_SLEEP, src1_A, src1_SLEEP,
        src8_A, src8_SLEEP, clkbuf_A, clkinv_A;
  output iso0p_X, iso1p_X, src1_X, src8_X, clkbuf_X, clkinv_Y;
  sky130_fd_sc_hd__lpflow_inputiso0p_1 iso0p (.A(iso0p_A), .SLEEP(iso0p_SLEEP), .X(iso0p_X));
  sky130_fd_sc_hd__lpflow_inputiso1p_1 iso1p (.A(iso1p_A), .SLEEP(iso1p_SLEEP), .X(iso1p_X));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 src1 (.A(src1_A), .SLEEP(src1_SLEEP), .X(src1_X));
  sky130_fd_sc_hd__lpflow_isobufsrc_8 src8 (.A(src8_A), .SLEEP(src8_SLEEP), .X(src8_X));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_4 clkbuf (.A(clkbuf_A), .X(clkbuf_X));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 clkinv (.A(clkinv_A), .Y(clkinv_Y));
endmodule
