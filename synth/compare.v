module compare (
    input  [3:0] a,
    input  [3:0] b,
    output       equal,
    output       odd
);

    wire [3:0] differ = ~(~(a & ~b) & ~(~a & b));
    wire [1:0] pair = ~(~(differ[1:0] & ~differ[3:2]) & ~(~differ[1:0] & differ[3:2]));

    assign equal = &(~differ);
    assign odd = ~(~(pair[0] & ~pair[1]) & ~(~pair[0] & pair[1]));

endmodule
