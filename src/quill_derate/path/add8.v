module add8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output wire [7:0] s,
    output wire       co
);

    assign {co, s} = a + b + ci;

endmodule
