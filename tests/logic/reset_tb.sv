// Reset test of the trim register from an unknown state
`timescale 1ns / 1ps

module reset_tb;

    localparam logic [8:0] RESET_WORD = 9'b0_0010_0000;

    // every input starts unknown
    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       sle;
    logic [5:0] code;
    logic       cmp;
    logic       mon;
    logic       fast;

    trimreg dut (
        .rst_n(rst_n),
        .sclk(sclk),
        .sdi(sdi),
        .sle(sle),
        .code(code),
        .cmp(cmp),
        .mon(mon),
        .fast(fast)
    );

    int checked = 0;
    int unknown = 0;

    // An output bit counts if it is x or z, or off the reset word.
    task automatic count(input string when);
        logic [8:0] word;
        word = {fast, cmp, mon, code};
        for (int index = 8; index >= 0; index--) begin
            checked++;
            if (word[index] !== RESET_WORD[index]) begin
                unknown++;
                $display("UNKNOWN %0t %s: output bit %0d is %b, reset value %b",
                         $time, when, index, word[index], RESET_WORD[index]);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #100ns;

        // reset asserted, other inputs still unknown
        rst_n = 1'b0;
        #20ns;
        count("reset asserted");

        // the tester's clock running with unknown data while reset is held
        repeat (4) begin
            #50ns sclk = 1'b0;
            #50ns sclk = 1'b1;
        end
        #20ns;
        count("clocked during reset");

        // inputs settle, then reset is released with sclk low
        sclk = 1'b0;
        sdi = 1'b0;
        sle = 1'b0;
        #50ns;
        rst_n = 1'b1;
        #50ns;
        count("reset released");

        $display("checked_outputs = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
