// Twenty-four inverters and two one-site cells between taps for the tap pitch tests

module wide (
    input  wire a,
    output wire y
);

    wire [23:0] chain;
    wire spaced;

    mvh_inv_x1 u_0 (.A(a), .Y(chain[0]));
    mvh_inv_x1 u_1 (.A(chain[0]), .Y(chain[1]));
    mvh_inv_x1 u_2 (.A(chain[1]), .Y(chain[2]));
    mvh_inv_x1 u_3 (.A(chain[2]), .Y(chain[3]));
    mvh_inv_x1 u_4 (.A(chain[3]), .Y(chain[4]));
    mvh_inv_x1 u_5 (.A(chain[4]), .Y(chain[5]));
    mvh_inv_x1 u_6 (.A(chain[5]), .Y(chain[6]));
    mvh_inv_x1 u_7 (.A(chain[6]), .Y(chain[7]));
    mvh_inv_x1 u_8 (.A(chain[7]), .Y(chain[8]));
    mvh_inv_x1 u_9 (.A(chain[8]), .Y(chain[9]));
    mvh_inv_x1 u_10 (.A(chain[9]), .Y(chain[10]));
    mvh_inv_x1 u_11 (.A(chain[10]), .Y(chain[11]));
    mvh_inv_x1 u_12 (.A(chain[11]), .Y(chain[12]));
    mvh_inv_x1 u_13 (.A(chain[12]), .Y(chain[13]));
    mvh_inv_x1 u_14 (.A(chain[13]), .Y(chain[14]));
    mvh_inv_x1 u_15 (.A(chain[14]), .Y(chain[15]));
    mvh_inv_x1 u_16 (.A(chain[15]), .Y(chain[16]));
    mvh_inv_x1 u_17 (.A(chain[16]), .Y(chain[17]));
    mvh_inv_x1 u_18 (.A(chain[17]), .Y(chain[18]));
    mvh_inv_x1 u_19 (.A(chain[18]), .Y(chain[19]));
    mvh_inv_x1 u_20 (.A(chain[19]), .Y(chain[20]));
    mvh_inv_x1 u_21 (.A(chain[20]), .Y(chain[21]));
    mvh_inv_x1 u_22 (.A(chain[21]), .Y(chain[22]));
    mvh_inv_x1 u_23 (.A(chain[22]), .Y(chain[23]));
    test_one_site u_spacer (.A(chain[23]), .Y(spaced));
    test_one_site u_spacer_2 (.A(spaced), .Y(y));

endmodule
