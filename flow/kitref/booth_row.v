// Booth partial-product row

module booth_row (
    input  B2,
    input  B1,
    input  B0,
    input  A0,
    input  A1,
    input  A2,
    input  A3,
    input  A4,
    input  A5,
    input  A6,
    input  A7,
    output PP0,
    output PP1,
    output PP2,
    output PP3,
    output PP4,
    output PP5,
    output PP6,
    output PP7,
    output PP8,
    output CORR
);

    // radix-4 digit
    wire neg = B2;
    wire x = B1 ^ B0;
    wire x2 = (B2 & !B1 & !B0) | (!B2 & B1 & B0);
    wire z = !((B2 == B1) && (B1 == B0));

    // multiplicand with a_-1 = 0 and a_8 = a_7
    wire [9:0] a = {A7, A7, A6, A5, A4, A3, A2, A1, A0, 1'b0};
    wire [8:0] pp;

    genvar j;
    generate
        for (j = 0; j <= 8; j = j + 1) begin : select
            assign pp[j] = z & (((x & a[j + 1]) | (x2 & a[j])) ^ neg);
        end
    endgenerate

    assign {PP8, PP7, PP6, PP5, PP4, PP3, PP2, PP1, PP0} = pp;
    assign CORR = z & neg;

endmodule
