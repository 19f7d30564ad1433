// Three-inverter chain for the limit check tests

module chain (
    input  wire a,
    output wire y
);

    wire first, second;

    mvh_inv_x1 u_first (.A(a), .Y(first));
    mvh_inv_x1 u_second (.A(first), .Y(second));
    mvh_inv_x1 u_third (.A(second), .Y(y));

endmodule
