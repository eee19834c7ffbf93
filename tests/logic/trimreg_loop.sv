// Trim register packed into one input and one output vector for ngspice's d_cosim
`timescale 1ns / 1ns

module trimreg_loop (
    input  logic [3:0] tester,  // rst_n, sclk, sdi, sle
    output logic [8:0] held     // fast, cmp, mon, code[5:0]
);

    trimreg register (
        .rst_n(tester[3]),
        .sclk(tester[2]),
        .sdi(tester[1]),
        .sle(tester[0]),
        .code(held[5:0]),
        .cmp(held[7]),
        .mon(held[6]),
        .fast(held[8])
    );

endmodule
