// Oxscan test block testbench
`timescale 1ns / 1ps
module function_tb;
    reg CLK = 0, SE = 0, SI = 0, WEN = 0;
    reg [1:0] ADDR = 0;
    reg [3:0] D = 0;
    wire [3:0] Q;
    wire SO;
    reg RF_WE = 0;
    reg [2:0] RF_WADDR = 0, RF_RADDR = 0;
    reg [7:0] RF_D = 0;
    wire [7:0] RF_Q;
    integer word, position, errors = 0;
    reg [3:0] expected [0:3];
    reg [7:0] file [0:7];
    reg [15:0] chain;

    oxscan_test_block dut (.CLK(CLK), .SE(SE), .SI(SI), .WEN(WEN), .ADDR(ADDR), .D(D), .Q(Q), .SO(SO),
                           .RF_WE(RF_WE), .RF_WADDR(RF_WADDR), .RF_RADDR(RF_RADDR), .RF_D(RF_D), .RF_Q(RF_Q));

    always #20 CLK = ~CLK;

    // change inputs 10 ns after the falling edge, well clear of setup and hold
    task clock;
        begin
            @(posedge CLK);
            @(negedge CLK);
            #10;
        end
    endtask

    task check_word(input integer w);
        begin
            ADDR = w;
            #15;
            if (Q !== expected[w]) begin
                $display("FAIL word %0d reads %b, expected %b", w, Q, expected[w]);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        // clear every bit through the scan chain
        SE = 1;
        SI = 0;
        for (position = 0; position < 16; position = position + 1) clock;
        SE = 0;
        for (word = 0; word < 4; word = word + 1) expected[word] = 0;

        // write a code into each word, each the complement of the word before
        WEN = 1;
        for (word = 0; word < 4; word = word + 1) begin
            ADDR = word;
            D = (word % 2) ? ~(4'b0001 << word) : (4'b0001 << word);
            expected[word] = D;
            clock;
        end

        // hold every word while WEN is low
        WEN = 0;
        D = 4'b1010;
        clock;
        for (word = 0; word < 4; word = word + 1) check_word(word);

        // shift the bank out: word 3 bit 3 leaves first
        SE = 1;
        for (position = 15; position >= 0; position = position - 1) begin
            chain[position] = SO;
            SI = position % 2;
            clock;
        end
        for (word = 0; word < 4; word = word + 1)
            if (chain[word * 4 +: 4] !== expected[word]) begin
                $display("FAIL word %0d shifts out %b, expected %b", word, chain[word * 4 +: 4], expected[word]);
                errors = errors + 1;
            end

        // write a code into each word of the register file, each the complement of the word before
        RF_WE = 1;
        for (word = 0; word < 8; word = word + 1) begin
            RF_WADDR = word;
            RF_D = (word % 2) ? ~(8'h01 << word) : (8'h01 << word);
            file[word] = RF_D;
            clock;
        end

        // hold every word while RF_WE is low, then read each one a clock after its address
        RF_WE = 0;
        RF_D = 8'h5a;
        for (word = 0; word < 8; word = word + 1) begin
            RF_WADDR = word;
            clock;
        end
        for (word = 0; word < 8; word = word + 1) begin
            RF_RADDR = word;
            clock;
            if (RF_Q !== file[word]) begin
                $display("FAIL register file word %0d reads %b, expected %b", word, RF_Q, file[word]);
                errors = errors + 1;
            end
        end

        if (errors == 0) $display("PASS test block function");
        else $display("FAIL test block function, %0d errors", errors);
        $finish;
    end
endmodule
