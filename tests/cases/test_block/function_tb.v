// Oxscan test block testbench
`timescale 1ns / 1ps
module function_tb;
    reg CLK = 0, SE = 0, SI = 0, WEN = 0;
    reg [1:0] ADDR = 0;
    reg [3:0] D = 0;
    wire [3:0] Q;
    wire SO;
    integer word, position, errors = 0;
    reg [3:0] expected [0:3];
    reg [15:0] chain;

    oxscan_test_block dut (.CLK(CLK), .SE(SE), .SI(SI), .WEN(WEN), .ADDR(ADDR), .D(D), .Q(Q), .SO(SO));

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

        if (errors == 0) $display("PASS test block function");
        else $display("FAIL test block function, %0d errors", errors);
        $finish;
    end
endmodule
