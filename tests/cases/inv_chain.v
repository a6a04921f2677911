// Two inverters for Yosys to map onto the Agwire library.
module inv_chain (a, b, y, z);
  input a, b;
  output y, z;
  assign y = ~a;
  assign z = ~b;
endmodule
