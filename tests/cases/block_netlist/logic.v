// Four-inverter block of small.v with its last stage written as an operator

module small (
    input  wire [1:0] din,
    output wire       dout,
    output wire       \flag[0]
);

    wire first, second;

    mvh_inv_x1 u_first (.A(din[0]), .Y(first));
    mvh_inv_x1 u_second (.A(first), .Y(second));
    assign dout = ~second;
    mvh_inv_x1 u_flag (.A(din[1]), .Y(\flag[0] ));

endmodule
