// An AND, an OR, an inverter and a buffer, each to its own output, for Yosys
// to map onto the Agwire library with ABC (tests/test_yosys.py).
module gates4 (a, b, c, d, e, f, y_and, y_or, y_inv, y_buf);
  input a, b, c, d, e, f;
  output y_and, y_or, y_inv, y_buf;
  assign y_and = a & b;
  assign y_or = c | d;
  assign y_inv = ~e;
  assign y_buf = f;
endmodule
