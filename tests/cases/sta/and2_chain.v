// ============================================================================
// tests/cases/sta/and2_chain.v   and2 driving a buf, for OpenSTA
// ============================================================================
module and2_chain (a, a_n, b, b_n, clk, y, y_n);
  input  a, a_n, b, b_n, clk;
  output y, y_n;
  wire   gate_y, gate_y_n;

  zisabl_and2_1 gate (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .CLK(clk), .Y(gate_y), .Y_N(gate_y_n));
  zisabl_buf_1  load (.A(gate_y), .A_N(gate_y_n), .CLK(clk), .Y(y), .Y_N(y_n));
endmodule
