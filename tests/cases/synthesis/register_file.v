// Oxscan synthesis case: two words with a write enable each, and a register without one
module register_file (
    input  wire       CLK,
    input  wire       WE,
    input  wire       ADDR,
    input  wire [1:0] D,
    output wire [1:0] Q,
    output reg        PARITY
);
    reg [1:0] words [0:1];

    always @(posedge CLK) begin
        if (WE)
            words[ADDR] <= D;
        PARITY <= ^D;
    end

    assign Q = words[ADDR];
endmodule
