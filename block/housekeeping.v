// Housekeeping register frame

// Each 1.2 V input passes an EF-LS level shifter and is stored in a DICE flip-flop with a shared clock
// and reset, then leaves through a two-inverter output stage. Later issues replace the output pairs with
// inverters and buffers, so the instances carry those names now. Q_N of each flip-flop stays open.

module housekeeping (
    input  wire       clk,
    input  wire       reset_b,
    input  wire [7:0] din,
    output wire [7:0] dout,
    output wire       mode,
    output wire [2:0] status,
    output wire [2:0] echo
);

    wire level_0, level_1, level_2, level_3, level_4, level_5, level_6, level_7;
    wire stored_0, stored_1, stored_2, stored_3, stored_4, stored_5, stored_6, stored_7;
    wire drive_0, drive_1, drive_2, drive_3, drive_4, drive_5, drive_6, drive_7;
    wire mode_n;

    // Level shifters on the 1.2 V inputs
    mvh_lsefls_x1 u_shift_0 (.A(din[0]), .Y(level_0));
    mvh_lsefls_x1 u_shift_1 (.A(din[1]), .Y(level_1));
    mvh_lsefls_x1 u_shift_2 (.A(din[2]), .Y(level_2));
    mvh_lsefls_x1 u_shift_3 (.A(din[3]), .Y(level_3));
    mvh_lsefls_x1 u_shift_4 (.A(din[4]), .Y(level_4));
    mvh_lsefls_x1 u_shift_5 (.A(din[5]), .Y(level_5));
    mvh_lsefls_x1 u_shift_6 (.A(din[6]), .Y(level_6));
    mvh_lsefls_x1 u_shift_7 (.A(din[7]), .Y(level_7));

    // Store the shifted inputs
    mvh_dfrbp_dice_x1 u_store_0 (.D(level_0), .CLK(clk), .RESET_B(reset_b), .Q(stored_0), .Q_N());
    mvh_dfrbp_dice_x1 u_store_1 (.D(level_1), .CLK(clk), .RESET_B(reset_b), .Q(stored_1), .Q_N());
    mvh_dfrbp_dice_x1 u_store_2 (.D(level_2), .CLK(clk), .RESET_B(reset_b), .Q(stored_2), .Q_N());
    mvh_dfrbp_dice_x1 u_store_3 (.D(level_3), .CLK(clk), .RESET_B(reset_b), .Q(stored_3), .Q_N());
    mvh_dfrbp_dice_x1 u_store_4 (.D(level_4), .CLK(clk), .RESET_B(reset_b), .Q(stored_4), .Q_N());
    mvh_dfrbp_dice_x1 u_store_5 (.D(level_5), .CLK(clk), .RESET_B(reset_b), .Q(stored_5), .Q_N());
    mvh_dfrbp_dice_x1 u_store_6 (.D(level_6), .CLK(clk), .RESET_B(reset_b), .Q(stored_6), .Q_N());
    mvh_dfrbp_dice_x1 u_store_7 (.D(level_7), .CLK(clk), .RESET_B(reset_b), .Q(stored_7), .Q_N());

    // Output stages
    mvh_inv_x1 u_drive_0 (.A(stored_0), .Y(drive_0));
    mvh_inv_x1 u_buffer_0 (.A(drive_0), .Y(dout[0]));
    mvh_inv_x1 u_drive_1 (.A(stored_1), .Y(drive_1));
    mvh_inv_x1 u_buffer_1 (.A(drive_1), .Y(dout[1]));
    mvh_inv_x1 u_drive_2 (.A(stored_2), .Y(drive_2));
    mvh_inv_x1 u_buffer_2 (.A(drive_2), .Y(dout[2]));
    mvh_inv_x1 u_drive_3 (.A(stored_3), .Y(drive_3));
    mvh_inv_x1 u_buffer_3 (.A(drive_3), .Y(dout[3]));
    mvh_inv_x1 u_drive_4 (.A(stored_4), .Y(drive_4));
    mvh_inv_x1 u_buffer_4 (.A(drive_4), .Y(dout[4]));
    mvh_inv_x1 u_drive_5 (.A(stored_5), .Y(drive_5));
    mvh_inv_x1 u_buffer_5 (.A(drive_5), .Y(dout[5]));
    mvh_inv_x1 u_drive_6 (.A(stored_6), .Y(drive_6));
    mvh_inv_x1 u_buffer_6 (.A(drive_6), .Y(dout[6]));
    mvh_inv_x1 u_drive_7 (.A(stored_7), .Y(drive_7));
    mvh_inv_x1 u_buffer_7 (.A(drive_7), .Y(dout[7]));

    // Mode bit and its status outputs
    mvh_inv_x1 u_mode (.A(level_7), .Y(mode_n));
    mvh_inv_x1 u_mode_drive (.A(mode_n), .Y(mode));
    mvh_inv_x1 u_status_0 (.A(mode_n), .Y(status[0]));
    mvh_inv_x1 u_status_1 (.A(mode_n), .Y(status[1]));
    mvh_inv_x1 u_status_2 (.A(mode_n), .Y(status[2]));

    // Readback of the first two stored bits
    mvh_inv_x1 u_echo_0 (.A(stored_0), .Y(echo[0]));
    mvh_inv_x1 u_echo_1 (.A(stored_0), .Y(echo[1]));
    mvh_inv_x1 u_echo_2 (.A(stored_1), .Y(echo[2]));

endmodule
