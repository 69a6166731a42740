// ============================================================================
// ls_ctrl.sv  Test-mode controller with keyed serial port
// ============================================================================

`timescale 1ns/1ps

module ls_ctrl (
    input  logic GAIN1,
    input  logic GAIN0,
    input  logic SCK,
    input  logic SDI,
    input  logic SEN,
    input  logic RST_N,
    output logic SEL4,
    output logic SEL8,
    output logic SEL16,
    output logic SEL32,
    output logic NORM_P,
    output logic NORM_N,
    output logic TEST_P,
    output logic TEST_N,
    output logic TBUS
);

    // ------------------------------------------------------------------------
    // Frame capture
    // ------------------------------------------------------------------------

    localparam logic [7:0] KEY        = 8'hA5;
    localparam int         FRAME_BITS = 16;

    logic        frame_rst_n;
    logic [15:0] shift;
    logic [4:0]  count;

    assign frame_rst_n = RST_N & SEN;

    always_ff @(posedge SCK or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            shift <= '0;
            count <= '0;
        end else begin
            shift <= {shift[14:0], SDI};
            if (count != '1)
                count <= count + 5'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Mode register
    // ------------------------------------------------------------------------

    // The frame flops are cleared by the same SEN fall that clocks this
    // register, so its hold rests on the AND gate plus their reset-to-Q delay.
    // Keep that path as a checked hold timing exception in the flow.
    logic       frame_valid;
    logic [5:0] word;

    assign frame_valid = (count == 5'(FRAME_BITS))
                      && (shift[15:8] == KEY)
                      && (shift[7:6] == 2'b00);

    always_ff @(negedge SEN or negedge RST_N) begin
        if (!RST_N)
            word <= '0;
        else if (frame_valid)
            word <= shift[5:0];
        else
            word <= '0;
    end

    // ------------------------------------------------------------------------
    // Output decode
    // ------------------------------------------------------------------------

    logic       short_on;
    logic       force_on;
    logic [1:0] gain_code;

    assign short_on  = word[0];
    assign force_on  = word[1] & ~word[0];
    assign gain_code = word[3] ? word[5:4] : {GAIN1, GAIN0};

    assign NORM_P = ~(short_on | force_on);
    assign NORM_N = ~short_on;
    assign TEST_P = short_on | force_on;
    assign TEST_N = short_on;
    assign TBUS   = word[2];

    assign SEL4   = (gain_code == 2'd0);
    assign SEL8   = (gain_code == 2'd1);
    assign SEL16  = (gain_code == 2'd2);
    assign SEL32  = (gain_code == 2'd3);

endmodule
