module datapath (a, b, carry_in, select, reference, sum, carry_out, equal);
    input [3:0] a;
    input [3:0] b;
    input carry_in;
    input select;
    input [3:0] reference;
    output [3:0] sum;
    output carry_out;
    output equal;

    wire [4:0] carry;
    wire [3:0] chosen;
    wire [3:0] same;

    assign carry[0] = carry_in;

    genvar position;
    generate
        for (position = 0; position < 4; position = position + 1) begin : stage
            assign sum[position] = a[position] ^ b[position] ^ carry[position];
            assign carry[position + 1] = (a[position] & b[position]) | (carry[position] & (a[position] ^ b[position]));
            assign chosen[position] = select ? a[position] : sum[position];
            assign same[position] = ~(chosen[position] ^ reference[position]);
        end
    endgenerate

    assign carry_out = carry[4];
    assign equal = &same;
endmodule
