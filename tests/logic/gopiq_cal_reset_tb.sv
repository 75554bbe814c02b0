// =============================================================================
// gopiq_cal_reset_tb.sv  Unknown outputs of gopiq_cal after reset
// =============================================================================
`timescale 1ns / 1ps

module gopiq_cal_reset_tb;

    localparam int RUN_CLOCKS = 45000;

    logic               clk, rst_n, start;
    logic [1:0]         period;
    logic               si, sq, ssum, sdiff;
    logic [5:0]         gcode, pcode;
    logic               calmode, hold, done, fail;
    logic signed [13:0] phase_count, gain_count;

    string vcd_path;
    int    run_clocks = RUN_CLOCKS;
    int    checks = 0;
    int    unknowns = 0;
    int    decision_seed = 7;

    gopiq_cal dut (
        .clk (clk), .rst_n (rst_n), .start (start), .period (period),
        .si (si), .sq (sq), .ssum (ssum), .sdiff (sdiff),
        .gcode (gcode), .pcode (pcode), .calmode (calmode), .hold (hold),
        .done (done), .fail (fail), .phase_count (phase_count), .gain_count (gain_count)
    );

    function automatic int unknown_bits();
        logic [49:0] outputs;
        int          count = 0;
        outputs = {gcode, pcode, calmode, hold, done, fail, phase_count, gain_count};
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "no +vcd= file");
        void'($value$plusargs("clocks=%d", run_clocks));

        // Reset with every input unknown, the clock too at first
        {clk, rst_n, start, period, si, sq, ssum, sdiff} = 'x;
        #10 rst_n = 1'b0;
        #500;
        repeat (8) begin
            #62.5 clk = 1'b0;
            #62.5 clk = 1'b1;
        end
        #31.25 clk = 1'b0;
        unknowns = unknowns + unknown_bits();
        checks   = checks + 1;

        // Release with known inputs, then snapshot every signal of the design
        start  = 1'b1;
        period = 2'd1;
        {si, sq, ssum, sdiff} = 4'b0000;
        #15.625 rst_n = 1'b1;
        #15.625;
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        #1 $dumpoff;

        // Random decisions move both codes through every mode
        repeat (run_clocks) begin
            #31.25 clk = 1'b1;
            #1;
            unknowns = unknowns + unknown_bits();
            checks   = checks + 1;
            #31.25 clk = 1'b0;
            {si, sq, ssum, sdiff} = $random(decision_seed);
            #62.5;
        end

        $display("reset test: checks %0d output unknowns %0d, gcode %0d pcode %0d done %b fail %b",
                 checks, unknowns, gcode, pcode, done, fail);
        $finish;
    end

endmodule
