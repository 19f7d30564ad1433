// Four-inverter block of small.v with the input of u_flag tied low

module small (
    input  wire [1:0] din,
    output wire       dout,
    output wire       \flag[0]
);

    wire first, second;

    mvh_inv_x1 u_first (.A(din[0]), .Y(first));
    mvh_inv_x1 u_second (.A(first), .Y(second));
    mvh_inv_x1 \u_out[0]  (.A(second), .Y(dout));
    mvh_inv_x1 u_flag (.A(1'b0), .Y(\flag[0] ));

endmodule
