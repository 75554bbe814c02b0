// =============================================================================
// gopiq_cal.sv  Sign-sign LMS calibration logic
// =============================================================================
`timescale 1ns / 1ps

module gopiq_cal #(
    parameter int HOLD_CLOCKS   = 16,
    parameter int SETTLE_CLOCKS = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [1:0]        period,
    input  logic              si,
    input  logic              sq,
    input  logic              ssum,
    input  logic              sdiff,
    output logic [5:0]        gcode,
    output logic [5:0]        pcode,
    output logic              calmode,
    output logic              hold,
    output logic              done,
    output logic              fail,
    output logic signed [13:0] phase_count,
    output logic signed [13:0] gain_count
);

    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        STOPPED
    } state_t;

    state_t      state;
    logic [4:0]  hold_timer;
    logic [3:0]  settle_timer;
    logic [11:0] sample_count;
    logic [11:0] period_samples;

    // Detection
    // A set phase bit means sign(I) and sign(Q) disagree; a set gain bit
    // means |Q| > |I|.
    logic phase_error;
    logic gain_error;

    assign phase_error = si ^ sq;
    assign gain_error  = ssum ^ sdiff;

    // Period select
    always_comb begin
        case (period)
            2'd0:    period_samples = 12'd32;
            2'd1:    period_samples = 12'd800;
            2'd2:    period_samples = 12'd1600;
            default: period_samples = 12'd3200;
        endcase
    end

    // Hold timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold       <= 1'b1;
            hold_timer <= '0;
        end else if (hold) begin
            if (hold_timer == HOLD_CLOCKS - 1)
                hold <= 1'b0;
            else
                hold_timer <= hold_timer + 5'd1;
        end
    end

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            calmode      <= 1'b0;
            settle_timer <= '0;
            sample_count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        calmode <= 1'b1;
                        if (!hold) state <= SETTLE;
                    end
                end
                SETTLE: begin
                    if (settle_timer == SETTLE_CLOCKS - 1) begin
                        state        <= COUNT;
                        sample_count <= '0;
                    end else begin
                        settle_timer <= settle_timer + 4'd1;
                    end
                end
                COUNT: begin
                    if (sample_count == period_samples - 1)
                        state <= STOPPED;
                    sample_count <= sample_count + 12'd1;
                end
                default: state <= STOPPED;
            endcase
        end
    end

    // Accumulators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_count <= '0;
            gain_count  <= '0;
        end else if (state == COUNT) begin
            phase_count <= phase_error ? phase_count + 14'sd1 : phase_count - 14'sd1;
            gain_count  <= gain_error  ? gain_count  + 14'sd1 : gain_count  - 14'sd1;
        end
    end

    // Codes stay at mid scale until the stepper is built
    assign gcode = MID_CODE;
    assign pcode = MID_CODE;
    assign done  = 1'b0;
    assign fail  = 1'b0;

endmodule
