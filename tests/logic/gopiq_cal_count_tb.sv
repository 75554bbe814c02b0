// =============================================================================
// gopiq_cal_count_tb.sv  Detection and accumulator check of gopiq_cal
// =============================================================================
`timescale 1ns / 1ps

module gopiq_cal_count_tb;

    localparam int HOLD_CLOCKS   = 16;
    localparam int SETTLE_CLOCKS = 8;
    localparam int SAMPLES       = 32;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               si, sq, ssum, sdiff;
    logic [5:0]         gcode, pcode;
    logic               calmode, hold, done, fail;
    logic signed [13:0] phase_count, gain_count;

    int decision_seed = 1;
    int errors = 0;
    int phase_tally = 0;
    int gain_tally = 0;
    int edge_number = 0;
    int first_edge;

    gopiq_cal dut (
        .clk (clk), .rst_n (rst_n), .start (1'b1), .period (2'd0),
        .si (si), .sq (sq), .ssum (ssum), .sdiff (sdiff),
        .gcode (gcode), .pcode (pcode), .calmode (calmode), .hold (hold),
        .done (done), .fail (fail), .phase_count (phase_count), .gain_count (gain_count)
    );

    always #62.5 clk = ~clk;

    // Decisions change after each rising edge, as the latches do
    always @(posedge clk) begin
        #3;
        {si, sq, ssum, sdiff} <= $random(decision_seed);
    end

    // Reference tally of the XORed decisions inside the window
    always @(posedge clk) begin
        if (rst_n) begin
            edge_number = edge_number + 1;
            if (edge_number >= first_edge && edge_number < first_edge + SAMPLES) begin
                phase_tally = phase_tally + ((si ^ sq) ? 1 : -1);
                gain_tally  = gain_tally + ((ssum ^ sdiff) ? 1 : -1);
            end
            #1;
            if (phase_count != phase_tally) begin
                errors = errors + 1;
                $display("edge %0d: phase_count %0d, tally %0d", edge_number, phase_count, phase_tally);
            end
            if (gain_count != gain_tally) begin
                errors = errors + 1;
                $display("edge %0d: gain_count %0d, tally %0d", edge_number, gain_count, gain_tally);
            end
        end
    end

    initial begin
        first_edge = HOLD_CLOCKS + 1 + SETTLE_CLOCKS + 1;
        {si, sq, ssum, sdiff} = 4'b0000;
        #100 rst_n = 1'b1;
        repeat (first_edge + SAMPLES + 8) @(posedge clk);
        #10;
        if (gcode !== 6'b100000 || pcode !== 6'b100000) begin
            errors = errors + 1;
            $display("codes left mid scale: gcode %b, pcode %b", gcode, pcode);
        end
        if (hold !== 1'b0 || calmode !== 1'b1) begin
            errors = errors + 1;
            $display("hold %b, calmode %b at the end", hold, calmode);
        end
        $display("count check: %0d errors, phase %0d, gain %0d", errors, phase_count, gain_count);
        if (errors != 0) $fatal(1, "count check failed");
        $finish;
    end

endmodule
