// Four-inverter block of small.v written with attributes, parameters, part selects and an assign

module small #(
    parameter WIDTH = 2
) (
    input  wire [WIDTH-1:0] din,
    output wire             dout,
    output wire             \flag[0]
);

    localparam LAST = WIDTH - 1;

    (* keep *) wire first;
    wire second, out_y;

    assign dout = out_y;

    (* keep, placement = "left" *)
    mvh_inv_x1 u_first (.A(din[0:0]), .Y(first));
    mvh_inv_x1 #(.SPARE(0)) u_second (.A(first), .Y(second));
    mvh_inv_x1 \u_out[0]  (.A(second), .Y(out_y));
    mvh_inv_x1 u_flag (.A(din[LAST]), .Y(\flag[0] ));

endmodule
