// ==============================================================================
// ldo_trim.sv              divider trim register and switch drivers
// ==============================================================================

`timescale 1ns / 1ps

module ldo_trim (
    input  logic SCK,
    input  logic SDI,
    input  logic LOAD,
    input  logic RST_N,
    output logic SW1,
    output logic SW2,
    output logic SW3,
    output logic SW4,
    output logic SW5,
    output logic SW6,
    output logic SW7,
    output logic SW8,
    output logic SW9,
    output logic SW10,
    output logic SW11,
    output logic SW12,
    output logic SW13,
    output logic SW14,
    output logic SW15
);

    localparam logic [3:0] MID_SCALE = 4'b1000;

    logic [3:0]  shift_reg;
    logic [3:0]  code;
    logic [15:1] select;

    // shift and load
    always_ff @(posedge SCK or negedge RST_N) begin
        if (!RST_N) begin
            shift_reg <= MID_SCALE;
            code      <= MID_SCALE;
        end else if (LOAD) begin
            code      <= shift_reg;
        end else begin
            shift_reg <= {shift_reg[2:0], SDI};
        end
    end

    // one-hot decode, code 0 leaves every switch off
    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            select[k] = (code == 4'(k));
        end
    end

    // switch drivers
    // Instantiated as kit cells, because the analog benches hold the same
    // sg13g2_buf_1 cells in place of the logic. The flow marks them
    // dont_touch (flow/keep_drivers.tcl).
    sg13g2_buf_1 u_drive_1  (.A(select[1]),  .X(SW1));
    sg13g2_buf_1 u_drive_2  (.A(select[2]),  .X(SW2));
    sg13g2_buf_1 u_drive_3  (.A(select[3]),  .X(SW3));
    sg13g2_buf_1 u_drive_4  (.A(select[4]),  .X(SW4));
    sg13g2_buf_1 u_drive_5  (.A(select[5]),  .X(SW5));
    sg13g2_buf_1 u_drive_6  (.A(select[6]),  .X(SW6));
    sg13g2_buf_1 u_drive_7  (.A(select[7]),  .X(SW7));
    sg13g2_buf_1 u_drive_8  (.A(select[8]),  .X(SW8));
    sg13g2_buf_1 u_drive_9  (.A(select[9]),  .X(SW9));
    sg13g2_buf_1 u_drive_10 (.A(select[10]), .X(SW10));
    sg13g2_buf_1 u_drive_11 (.A(select[11]), .X(SW11));
    sg13g2_buf_1 u_drive_12 (.A(select[12]), .X(SW12));
    sg13g2_buf_1 u_drive_13 (.A(select[13]), .X(SW13));
    sg13g2_buf_1 u_drive_14 (.A(select[14]), .X(SW14));
    sg13g2_buf_1 u_drive_15 (.A(select[15]), .X(SW15));

endmodule
