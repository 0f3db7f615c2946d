module oxscan_test_block (CLK, A, Y);
 input CLK;
 input A;
 output Y;

 wire n1;
 wire n2;

 oxscan__inv_1 u_first (.A(A), .Y(n1));
 oxscan__inv_1 u_second (.A(n1), .Y(n2));
 oxscan__inv_1 u_third (.A(n2), .Y(Y));
endmodule
