// Oxscan synthesis case: a register with a synchronous reset and an enable
module sync_reset (
    input  wire CLK,
    input  wire RESET,
    input  wire EN,
    input  wire D,
    output reg  Q
);
    always @(posedge CLK)
        if (RESET)
            Q <= 1'b0;
        else if (EN)
            Q <= D;
endmodule
