// Oxscan test block

// A scan bank of 4 words of 4 bits beside an always-on register file of 8 words of 8 bits. The scan flip-flops are
// instantiated, because dfflibmap does not infer scan, and so are the three inv_4 that buffer SE, because abc does
// not pick inv_4. Everything else is behavioural and mapped by Yosys.
module oxscan_test_block (
    input  wire       CLK,
    input  wire       SE,
    input  wire       SI,
    input  wire       WEN,
    input  wire [1:0] ADDR,
    input  wire [3:0] D,
    output wire [3:0] Q,
    output wire       SO,
    input  wire       RF_WE,
    input  wire [2:0] RF_WADDR,
    input  wire [2:0] RF_RADDR,
    input  wire [7:0] RF_D,
    output reg  [7:0] RF_Q
);
    localparam WORDS = 4;
    localparam BITS = 4;

    // buffer the scan enable, one inv_4 for each half of the bank
    wire se_n;
    wire [1:0] se;
    oxscan__inv_4 u_se_n (.A(SE), .Y(se_n));
    oxscan__inv_4 u_se_low (.A(se_n), .Y(se[0]));
    oxscan__inv_4 u_se_high (.A(se_n), .Y(se[1]));

    // hold each bit unless its word is written, and chain the bits from SI to SO
    wire [WORDS*BITS-1:0] q;
    wire [WORDS*BITS:0] chain;
    assign chain[0] = SI;
    genvar w, b;
    generate
        for (w = 0; w < WORDS; w = w + 1) begin : g_row
            wire we = WEN && ADDR == w;
            for (b = 0; b < BITS; b = b + 1) begin : g_bit
                localparam integer i = w * BITS + b;
                if (w < WORDS / 2) begin : g_mux
                    // words 0 and 1 hold through a mux in front of sdff_1
                    wire next = we ? D[b] : q[i];
                    oxscan__sdff_1 u_bit (.D(next), .SI(chain[i]), .SE(se[w / 2]), .CLK(CLK), .Q(q[i]));
                end else begin : g_enable
                    // words 2 and 3 hold through sedff_1's own enable
                    oxscan__sedff_1 u_bit (.D(D[b]), .DE(we), .SI(chain[i]), .SE(se[w / 2]), .CLK(CLK), .Q(q[i]));
                end
                assign chain[i+1] = q[i];
            end
        end
    endgenerate
    assign SO = chain[WORDS*BITS];

    // read the addressed word
    assign Q = q[ADDR*BITS +: BITS];

    // write one word of the register file a clock, and register the word read
    reg [7:0] file [0:7];
    always @(posedge CLK) begin
        if (RF_WE)
            file[RF_WADDR] <= RF_D;
        RF_Q <= file[RF_RADDR];
    end
endmodule
