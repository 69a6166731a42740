// ============================================================================
// ls_ctrl_reset_tb.sv  Controller outputs under and after reset
// ============================================================================

`timescale 1ns/1ps

module ls_ctrl_reset_tb;

    // ------------------------------------------------------------------------
    // Devices
    // ------------------------------------------------------------------------

    // Two copies share the inputs. The tied copy has RST_N at 0 from time
    // zero, as where the test port is kept off, so its registers see no reset
    // edge. The released copy's RST_N falls from unknown and later rises.
    // SCK, SDI and SEN stay unknown throughout.
    logic gain1, gain0, sck, sdi, sen;
    logic rst_n_released;
    wire  [8:0] tied_outputs, released_outputs;

    ls_ctrl tied (
        .GAIN1 (gain1),           .GAIN0 (gain0),
        .SCK   (sck),             .SDI   (sdi),
        .SEN   (sen),             .RST_N (1'b0),
        .SEL4  (tied_outputs[8]), .SEL8  (tied_outputs[7]),
        .SEL16 (tied_outputs[6]), .SEL32 (tied_outputs[5]),
        .NORM_P(tied_outputs[4]), .NORM_N(tied_outputs[3]),
        .TEST_P(tied_outputs[2]), .TEST_N(tied_outputs[1]),
        .TBUS  (tied_outputs[0])
    );

    ls_ctrl released (
        .GAIN1 (gain1),               .GAIN0 (gain0),
        .SCK   (sck),                 .SDI   (sdi),
        .SEN   (sen),                 .RST_N (rst_n_released),
        .SEL4  (released_outputs[8]), .SEL8  (released_outputs[7]),
        .SEL16 (released_outputs[6]), .SEL32 (released_outputs[5]),
        .NORM_P(released_outputs[4]), .NORM_N(released_outputs[3]),
        .TEST_P(released_outputs[2]), .TEST_N(released_outputs[1]),
        .TBUS  (released_outputs[0])
    );

    // ------------------------------------------------------------------------
    // Looks
    // ------------------------------------------------------------------------

    // SEL4 to SEL32 follow the GAIN pins in normal mode, so they are looked
    // at only while GAIN1 and GAIN0 are driven. The mode outputs are looked
    // at always.
    localparam logic [8:0] ALL_BITS  = 9'b1_1111_1111;
    localparam logic [8:0] MODE_BITS = 9'b0_0001_1111;

    logic [8:0] unknown_bits = '0;
    int         looks        = 0;

    function automatic logic [8:0] unknown_of(input logic [8:0] value);
        logic [8:0] unknown;
        for (int i = 0; i < 9; i++)
            unknown[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
        return unknown;
    endfunction

    task automatic look(input string copy, input string when,
                        input logic [8:0] value, input logic [8:0] bits);
        logic [8:0] unknown;
        unknown = unknown_of(value) & bits;
        looks++;
        if (unknown != '0)
            $display("UNKNOWN %s, %s: SEL4..SEL32 %b NORM_P NORM_N TEST_P TEST_N TBUS %b",
                     copy, when, value[8:5], value[4:0]);
        unknown_bits |= unknown;
    endtask

    task automatic look_both(input string when, input logic [8:0] bits);
        look("RST_N tied low", when, tied_outputs, bits);
        look("RST_N released", when, released_outputs, bits);
    endtask

    task automatic sweep_gain(input string when);
        for (int code = 0; code < 4; code++) begin
            {gain1, gain0} = 2'(code);
            #10 look_both(when, ALL_BITS);
        end
        {gain1, gain0} = 2'bxx;
        #10;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #1 rst_n_released = 1'b0;
        #99 look_both("RST_N low, GAIN unknown", MODE_BITS);
        sweep_gain("RST_N low");

        rst_n_released = 1'b1;
        #100 look_both("after RST_N rise, GAIN unknown", MODE_BITS);
        sweep_gain("after RST_N rise");

        $display("ls_ctrl_reset_tb: %0d looks, unknown bits %b (SEL4..SEL32 NORM_P NORM_N TEST_P TEST_N TBUS)",
                 looks, unknown_bits);
        $display("reset_unknown = %0d", $countones(unknown_bits));
        $finish(0);
    end

endmodule
