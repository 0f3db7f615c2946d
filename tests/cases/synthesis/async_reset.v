// Oxscan synthesis case: a register with an asynchronous reset, which the library cannot map
module async_reset (
    input  wire CLK,
    input  wire RESET,
    input  wire D,
    output reg  Q
);
    always @(posedge CLK or posedge RESET)
        if (RESET)
            Q <= 1'b0;
        else
            Q <= D;
endmodule
