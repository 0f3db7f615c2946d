// Oxscan synthesis case: an instance of a cell from outside the library
module foreign_cell (
    input  wire A,
    output wire X
);
    sky130_fd_sc_hd__buf_1 u_buffer (.A(A), .X(X));
endmodule
