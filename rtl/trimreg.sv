// Serial trim register of Majtrim, in the dvdd domain. The tester shifts a
// 9-bit word into sdi on rising sclk edges, first bit first: fast, cmp, mon,
// then code[5] down to code[0]. While sle is high the shift register holds, and
// each rising sclk edge copies it to the held outputs, so a load takes one
// sclk edge with sle high. If sle rises before all 9 bits are in, that edge
// loads the partial word as it stands (older bits ahead of the new ones), and
// if sclk keeps running with sle high the same word is loaded again.
// rst_n clears both registers to the reset word (code 32, fast 0, cmp 0,
// mon 0) at once.
`timescale 1ns / 1ps

module trimreg (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    output logic [5:0] code,
    output logic       cmp,
    output logic       mon,
    output logic       fast
);

    localparam logic [8:0] RESET_WORD = 9'b0_0010_0000;

    logic [8:0] shift;
    logic [8:0] held;

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= RESET_WORD;
            held  <= RESET_WORD;
        end else if (sle) begin
            held <= shift;
        end else begin
            shift <= {shift[7:0], sdi};
        end
    end

    assign fast = held[8];
    assign cmp  = held[7];
    assign mon  = held[6];
    assign code = held[5:0];

endmodule
