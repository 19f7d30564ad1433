// Four-inverter block for the netlist-kept check

module small (
    input  wire [1:0] din,
    output wire       dout,
    output wire       \flag[0]
);

    /* Nets of the
       inverter chain */
    wire first, second;

    mvh_inv_x1 u_first (.A(din[0]), .Y(first));
    mvh_inv_x1 u_second (.A(first), .Y(second));  // middle of the chain
    mvh_inv_x1 \u_out[0]  (.A(second), .Y(dout));
    mvh_inv_x1 u_flag (.A(din[1]),
