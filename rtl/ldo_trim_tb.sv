// ==============================================================================
// ldo_trim_tb.sv           self-checking testbench of the trim register
// ==============================================================================

`timescale 1ns / 1ps

module ldo_trim_tb;

    localparam time HALF_PERIOD = 50ns;
    localparam time WATCHDOG    = 1ms;

    logic SCK   = 1'b0;
    logic SDI   = 1'b0;
    logic LOAD  = 1'b0;
    logic RST_N = 1'b1;
    wire  SW1, SW2, SW3, SW4, SW5, SW6, SW7, SW8, SW9, SW10, SW11, SW12, SW13, SW14, SW15;
    wire  [15:1] switches = {SW15, SW14, SW13, SW12, SW11, SW10, SW9, SW8,
                             SW7, SW6, SW5, SW4, SW3, SW2, SW1};
    int   failures = 0;

    ldo_trim dut (
        .SCK (SCK),  .SDI (SDI),  .LOAD (LOAD),  .RST_N (RST_N),
        .SW1 (SW1),  .SW2 (SW2),  .SW3 (SW3),    .SW4 (SW4),    .SW5 (SW5),
        .SW6 (SW6),  .SW7 (SW7),  .SW8 (SW8),    .SW9 (SW9),    .SW10 (SW10),
        .SW11(SW11), .SW12(SW12), .SW13(SW13),   .SW14(SW14),   .SW15(SW15)
    );

    // serial port
    // SDI and LOAD change on the falling edge, half a period ahead of the
    // rising edge that takes them.
    task automatic clock_pulse();
        #HALF_PERIOD SCK = 1'b1;
        #HALF_PERIOD SCK = 1'b0;
    endtask

    task automatic shift_bits(input logic [7:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            SDI  = bits[i];
            LOAD = 1'b0;
            clock_pulse();
        end
    endtask

    task automatic load_code();
        LOAD = 1'b1;
        clock_pulse();
        LOAD = 1'b0;
    endtask

    task automatic write_code(input logic [3:0] value);
        shift_bits({4'b0000, value}, 4);
        load_code();
    endtask

    // output check
    task automatic expect_code(input int value, input string step);
        logic [15:1] wanted;
        wanted = '0;
        if (value != 0) wanted[value] = 1'b1;
        #1;
        if (switches !== wanted) begin
            failures++;
            $display("FAIL %s: SW15..SW1 = %b, expected %b", step, switches, wanted);
        end
    endtask

    initial begin
        // reset to mid-scale
        RST_N = 1'b0;
        #(2 * HALF_PERIOD);
        expect_code(8, "reset held");
        RST_N = 1'b1;
        #(2 * HALF_PERIOD);
        expect_code(8, "reset released");
        load_code();
        expect_code(8, "load after reset");

        // every code, rising then falling
        for (int value = 0; value <= 15; value++) begin
            write_code(value);
            expect_code(value, $sformatf("write %0d up", value));
        end
        for (int value = 15; value >= 0; value--) begin
            write_code(value);
            expect_code(value, $sformatf("write %0d down", value));
        end

        // shifting alone leaves the switches
        write_code(5);
        shift_bits(8'd3, 4);
        expect_code(5, "shift without load");
        load_code();
        expect_code(3, "load of shifted code");

        // load with no new bits
        load_code();
        expect_code(3, "second load");

        // only the last four bits count
        shift_bits(8'b1010_1100, 8);
        load_code();
        expect_code(12, "eight bits shifted");

        // reset in the middle of a write
        write_code(9);
        shift_bits(8'b01, 2);
        RST_N = 1'b0;
        #HALF_PERIOD;
        expect_code(8, "reset during shift");
        RST_N = 1'b1;
        #HALF_PERIOD;
        load_code();
        expect_code(8, "load after aborted write");

        // port still works after the abort
        write_code(15);
        expect_code(15, "write after abort");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #WATCHDOG;
        $fatal(1, "watchdog: the testbench did not finish in %0t", WATCHDOG);
    end

endmodule
