// ============================================================================
// ls_ctrl_smoke_tb.sv  Short self-checking testbench for ls_ctrl
// ============================================================================

`timescale 1ns/1ps

module ls_ctrl_smoke_tb;

    // ------------------------------------------------------------------------
    // Stimulus and device
    // ------------------------------------------------------------------------

    localparam time        HALF_PERIOD = 50ns;
    localparam logic [7:0] KEY         = 8'hA5;

    // Mode patterns as {NORM_P, NORM_N, TEST_P, TEST_N}
    localparam logic [3:0] NORMAL      = 4'b1100;
    localparam logic [3:0] SHORTED     = 4'b0011;
    localparam logic [3:0] FORCED      = 4'b0110;

    logic gain1 = 1'b0;
    logic gain0 = 1'b0;
    logic sck   = 1'b0;
    logic sdi   = 1'b0;
    logic sen;
    logic rst_n;

    logic sel4, sel8, sel16, sel32;
    logic norm_p, norm_n, test_p, test_n, tbus;
    logic [8:0] outputs;

    assign outputs = {sel32, sel16, sel8, sel4, norm_p, norm_n, test_p, test_n, tbus};

    ls_ctrl dut (
        .GAIN1 (gain1),  .GAIN0 (gain0),
        .SCK   (sck),    .SDI   (sdi),
        .SEN   (sen),    .RST_N (rst_n),
        .SEL4  (sel4),   .SEL8  (sel8),
        .SEL16 (sel16),  .SEL32 (sel32),
        .NORM_P(norm_p), .NORM_N(norm_n),
        .TEST_P(test_p), .TEST_N(test_n),
        .TBUS  (tbus)
    );

    int          passed = 0;
    int          failed = 0;
    logic [15:0] split_frame;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    // Clocks the last bit_count bits of {8'h00, key, word}, MSB first. SEN
    // falls after the last rising SCK edge with no further edge.
    task automatic send_frame(input logic [7:0] key, input logic [7:0] word,
                              input int bit_count = 16);
        logic [23:0] frame;
        frame = {8'h00, key, word};
        sen = 1'b1;
        #(HALF_PERIOD);
        for (int i = bit_count - 1; i >= 0; i--) begin
            sdi = frame[i];
            #(HALF_PERIOD) sck = 1'b1;
            #(HALF_PERIOD) sck = 1'b0;
        end
        #(HALF_PERIOD) sen = 1'b0;
        #(HALF_PERIOD);
    endtask

    task automatic check(input string label, input int gain,
                         input logic [3:0] mode, input logic tbus_expected);
        logic [3:0] sel_expected;
        logic [8:0] seen, expected;
        case (gain)
            4:       sel_expected = 4'b0001;
            8:       sel_expected = 4'b0010;
            16:      sel_expected = 4'b0100;
            default: sel_expected = 4'b1000;
        endcase
        seen     = outputs;
        expected = {sel_expected, mode, tbus_expected};
        if (seen === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %-24s seen %b expected %b", label, seen, expected);
        end
    endtask

    task automatic set_gain(input logic [1:0] code);
        {gain1, gain0} = code;
        #(HALF_PERIOD);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // SEN and RST_N start unknown and then fall, because a level held from
    // time zero gives the asynchronous resets no edge to act on.
    initial begin
        #(HALF_PERIOD) {sen, rst_n} = 2'b00;
        #(HALF_PERIOD);
        check("reset held", 4, NORMAL, 1'b0);
        if ($isunknown(outputs)) begin
            failed++;
            $display("FAIL output unknown after reset");
        end
        rst_n = 1'b1;
        #(HALF_PERIOD);

        set_gain(2'b00);  check("gain 00", 4,  NORMAL, 1'b0);
        set_gain(2'b01);  check("gain 01", 8,  NORMAL, 1'b0);
        set_gain(2'b10);  check("gain 10", 16, NORMAL, 1'b0);
        set_gain(2'b11);  check("gain 11", 32, NORMAL, 1'b0);

        send_frame(KEY, 8'h05);
        check("short with tbus", 32, SHORTED, 1'b1);

        send_frame(KEY, 8'h02);
        check("force", 32, FORCED, 1'b0);

        send_frame(KEY, 8'h03);
        check("short beats force", 32, SHORTED, 1'b0);

        set_gain(2'b00);
        send_frame(KEY, 8'h38);
        check("gain override 11", 32, NORMAL, 1'b0);

        send_frame(8'hA4, 8'h01);
        check("wrong key", 4, NORMAL, 1'b0);

        send_frame(KEY, 8'h01);
        send_frame(KEY, 8'h01, 15);
        check("15-bit frame", 4, NORMAL, 1'b0);

        send_frame(KEY, 8'h01);
        send_frame(KEY, 8'h01, 17);
        check("17-bit frame", 4, NORMAL, 1'b0);

        send_frame(KEY, 8'h01);
        send_frame(KEY, 8'h41);
        check("reserved bit", 4, NORMAL, 1'b0);

        // Reset after the key of a FORCE frame, then clock its word
        send_frame(KEY, 8'h02);
        split_frame = {KEY, 8'h02};
        sen = 1'b1;
        for (int i = 15; i >= 0; i--) begin
            sdi = split_frame[i];
            #(HALF_PERIOD) sck = 1'b1;
            #(HALF_PERIOD) sck = 1'b0;
            if (i == 8) begin
                rst_n = 1'b0;
                #1;
                check("reset mid-frame", 4, NORMAL, 1'b0);
                #(HALF_PERIOD) rst_n = 1'b1;
            end
        end
        #(HALF_PERIOD) sen = 1'b0;
        #(HALF_PERIOD);
        check("frame after reset", 4, NORMAL, 1'b0);

        send_frame(KEY, 8'h02);
        check("force after reset", 4, FORCED, 1'b0);

        $display("ctrl_smoke: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
