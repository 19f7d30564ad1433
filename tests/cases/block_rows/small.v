// Five instances for the row placement tests

module small (
    input  wire a,
    output wire y,
    output wire z
);

    wire first, second, third;

    mvh_inv_x1 u_first (.A(a), .Y(first));
    mvh_inv_x1 u_second (.A(first), .Y(second));
    mvh_inv_x1 u_third (.A(second), .Y(third));
    mvh_inv_x1 u_fourth (.A(third), .Y(y));
    test_one_site u_spacer (.A(a), .Y(z));

endmodule
