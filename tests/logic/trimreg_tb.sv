// Self-checking testbench of the trim register against a model of the tester's view
`timescale 1ns / 1ps

module trimreg_tb;

    localparam logic [8:0] RESET_WORD = 9'b0_0010_0000;

    // sclk at the tester's fastest, 10 MHz. Inputs change halfway through the
    // low phase, 25 ns from either edge, as the tester drives them.
    localparam time QUARTER = 25ns;

    logic       rst_n;
    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       sle = 1'b0;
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

    // reference model
    logic [8:0] model_shift = RESET_WORD;
    logic [8:0] model_held = RESET_WORD;

    int checks = 0;
    int failures = 0;

    function automatic logic [8:0] outputs();
        return {fast, cmp, mon, code};
    endfunction

    task automatic check(input string what);
        checks++;
        if (outputs() !== model_held) begin
            failures++;
            $display("FAIL %0t %s: outputs %b, expected %b", $time, what, outputs(), model_held);
        end
    endtask

    // One sclk period from falling edge to falling edge, with the outputs
    // checked halfway through the high phase.
    task automatic cycle(input logic data, input logic strobe, input string what);
        #QUARTER;
        sdi = data;
        sle = strobe;
        #QUARTER;
        sclk = 1'b1;
        if (rst_n) begin
            if (strobe)
                model_held = model_shift;
            else
                model_shift = {model_shift[7:0], data};
        end
        #QUARTER;
        check(what);
        #QUARTER;
        sclk = 1'b0;
    endtask

    task automatic shift_bits(input logic [8:0] word, input int count, input string what);
        for (int index = 8; index > 8 - count; index--)
            cycle(word[index], 1'b0, what);
    endtask

    task automatic load(input logic [8:0] word, input string what);
        shift_bits(word, 9, what);
        cycle(1'b0, 1'b1, what);
    endtask

    // sclk stopped while sdi and sle are low
    task automatic idle(input int periods, input string what);
        sdi = 1'b0;
        sle = 1'b0;
        repeat (periods) begin
            #(4 * QUARTER);
            check(what);
        end
    endtask

    // Reset asserted and released with sclk low, away from its edges
    task automatic reset_pulse(input string what);
        #QUARTER;
        rst_n = 1'b0;
        model_shift = RESET_WORD;
        model_held = RESET_WORD;
        #QUARTER;
        check(what);
        #(2 * QUARTER);
        rst_n = 1'b1;
        #QUARTER;
        check(what);
        #QUARTER;
    endtask

    logic [8:0] word;
    logic [8:0] other;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power-up reset, from an unknown level. A reset held low from time
        // zero gives the register no edge, so it would never clear.
        #QUARTER;
        rst_n = 1'b0;
        #QUARTER;
        check("power-up reset");
        rst_n = 1'b1;
        idle(2, "after reset");

        // sle with no shift after reset loads the reset word again
        cycle(1'b1, 1'b1, "sle with no shift after reset");

        // every word, back to back, in counting order
        for (int value = 0; value < 512; value++)
            load(value[8:0], $sformatf("word %0d in counting order", value));

        // every word again, in an order where neighbours differ in many bits
        for (int index = 0; index < 512; index++) begin
            word = 9'((index * 167 + 91) % 512);
            load(word, $sformatf("word %0d in mixed order", word));
        end

        // loads with the clock stopped between them
        load(9'h0A5, "load before a pause");
        idle(5, "pause after a load");
        load(9'h15A, "load after a pause");
        idle(3, "pause after a load");

        // sle with no shift reloads the word in the shift register
        load(9'h13C, "load before sle with no shift");
        cycle(1'b1, 1'b1, "sle with no shift");
        idle(1, "pause");
        cycle(1'b0, 1'b1, "sle with no shift after a pause");

        // sle rising during a shift loads the partial word
        for (int count = 1; count < 9; count++) begin
            word = 9'((count * 73 + 29) % 512);
            other = ~word;
            load(word, "load before a cut shift");
            shift_bits(other, count, $sformatf("shift of %0d bits", count));
            cycle(1'b0, 1'b1, $sformatf("sle after %0d bits", count));
            load(9'(word ^ 9'h101), "load after a partial word");
        end

        // sclk running with sle high loads the same word on every edge
        load(9'h1C3, "load before sle held high");
        for (int edge_count = 0; edge_count < 6; edge_count++)
            cycle(edge_count[0], 1'b1, "sclk running with sle high");
        load(9'h01E, "load after sle held high");

        // a load cut short by reset
        load(9'h1F7, "load before a cut load");
        shift_bits(9'h108, 5, "shift before reset");
        reset_pulse("reset during a shift");
        cycle(1'b0, 1'b1, "sle after reset during a shift");
        load(9'h16D, "load after reset during a shift");

        // reset while sle is high, then the strobe continues
        load(9'h192, "load before reset with sle high");
        shift_bits(9'h14B, 9, "shift before reset with sle high");
        #QUARTER;
        sle = 1'b1;
        reset_pulse("reset with sle high");
        cycle(1'b0, 1'b1, "sle continuing after reset");
        load(9'h14B, "load after reset with sle high");

        // clock edges while reset is held are ignored
        #QUARTER;
        rst_n = 1'b0;
        model_shift = RESET_WORD;
        model_held = RESET_WORD;
        #(3 * QUARTER);
        for (int count = 0; count < 10; count++)
            cycle(count[0], count[1], "clocked during reset");
        #QUARTER;
        rst_n = 1'b1;
        #(3 * QUARTER);
        cycle(1'b0, 1'b1, "sle after a clocked reset");
        load(9'h1FF, "load after a clocked reset");
        load(9'h000, "load after a clocked reset");

        idle(2, "end");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
