// ==============================================================================
// ldo_trim_reset_tb.sv     reset from unknown state, counts unknown outputs
// ==============================================================================

`timescale 1ns / 1ps

module ldo_trim_reset_tb;

    localparam time WATCHDOG = 10us;

    logic SCK   = 1'bx;
    logic SDI   = 1'bx;
    logic LOAD  = 1'bx;
    logic RST_N = 1'bx;
    wire  SW1, SW2, SW3, SW4, SW5, SW6, SW7, SW8, SW9, SW10, SW11, SW12, SW13, SW14, SW15;
    wire  [15:1] switches = {SW15, SW14, SW13, SW12, SW11, SW10, SW9, SW8,
                             SW7, SW6, SW5, SW4, SW3, SW2, SW1};
    logic [15:1] unknown = '0;

    ldo_trim dut (
        .SCK (SCK),  .SDI (SDI),  .LOAD (LOAD),  .RST_N (RST_N),
        .SW1 (SW1),  .SW2 (SW2),  .SW3 (SW3),    .SW4 (SW4),    .SW5 (SW5),
        .SW6 (SW6),  .SW7 (SW7),  .SW8 (SW8),    .SW9 (SW9),    .SW10 (SW10),
        .SW11(SW11), .SW12(SW12), .SW13(SW13),   .SW14(SW14),   .SW15(SW15)
    );

    // Icarus reads $isunknown of a bit selected by a variable as 1 whatever
    // the bit holds, so each bit is compared with 0 and 1 instead.
    task automatic mark_unknown();
        for (int k = 1; k <= 15; k++) begin
            if (switches[k] !== 1'b0 && switches[k] !== 1'b1) unknown[k] = 1'b1;
        end
    endtask

    initial begin
        // The run means nothing unless the outputs start unknown.
        #100;
        if (!$isunknown(switches)) begin
            $fatal(1, "the outputs are known before reset: %b", switches);
        end

        // reset with the serial inputs still unknown
        RST_N = 1'b0;
        #100;
        mark_unknown();

        // inputs idle, reset released
        SCK  = 1'b0;
        SDI  = 1'b0;
        LOAD = 1'b0;
        #100;
        RST_N = 1'b1;
        #100;
        mark_unknown();

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #WATCHDOG;
        $fatal(1, "watchdog: the testbench did not finish in %0t", WATCHDOG);
    end

endmodule
