// =============================================================================
// gopiq_cal_stream_tb.sv  gopiq_cal against the closed-loop streams
// =============================================================================
`timescale 1ns / 1ps

module gopiq_cal_stream_tb;

    localparam int SHOWN = 4;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic [1:0]         period = 2'd0;
    logic               si = 1'b0, sq = 1'b0, ssum = 1'b0, sdiff = 1'b0;
    logic [5:0]         gcode, pcode;
    logic               calmode, hold, done, fail;
    logic signed [13:0] phase_count, gain_count;

    gopiq_cal dut (
        .clk (clk), .rst_n (rst_n), .start (start), .period (period),
        .si (si), .sq (sq), .ssum (ssum), .sdiff (sdiff),
        .gcode (gcode), .pcode (pcode), .calmode (calmode), .hold (hold),
        .done (done), .fail (fail), .phase_count (phase_count), .gain_count (gain_count)
    );

    always #62.5 clk = ~clk;

    // Stream rows
    // rst_n start period si sq ssum sdiff, then the expected gcode pcode
    // calmode hold done fail gain_count phase_count after the rising edge
    int in_rst, in_start, in_period, in_si, in_sq, in_ssum, in_sdiff;
    int ex_gcode, ex_pcode, ex_calmode, ex_hold, ex_done, ex_fail, ex_gain, ex_phase;

    function automatic bit differs();
        return gcode !== 6'(ex_gcode) || pcode !== 6'(ex_pcode)
            || calmode !== 1'(ex_calmode) || hold !== 1'(ex_hold)
            || done !== 1'(ex_done) || fail !== 1'(ex_fail)
            || gain_count !== 14'(ex_gain) || phase_count !== 14'(ex_phase);
    endfunction

    string list_path, name, path, header;
    int    listing, stream, planned, clocks, failures;
    int    streams = 0, total_clocks = 0, total_failures = 0;

    initial begin

        if (!$value$plusargs("streams=%s", list_path))
            $fatal(1, "no +streams= list");
        listing = $fopen(list_path, "r");
        if (listing == 0)
            $fatal(1, "cannot open %s", list_path);

        while ($fscanf(listing, "%s %s %d\n", name, path, planned) == 3) begin
            stream = $fopen(path, "r");
            if (stream == 0) begin
                $display("stream %s cannot be opened", name);
                continue;
            end
            void'($fgets(header, stream));
            clocks   = 0;
            failures = 0;

            while ($fscanf(stream, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                           in_rst, in_start, in_period, in_si, in_sq, in_ssum, in_sdiff,
                           ex_gcode, ex_pcode, ex_calmode, ex_hold, ex_done, ex_fail,
                           ex_gain, ex_phase) == 15) begin
                @(negedge clk);
                rst_n  = in_rst[0];
                start  = in_start[0];
                period = in_period[1:0];
                {si, sq, ssum, sdiff} = {in_si[0], in_sq[0], in_ssum[0], in_sdiff[0]};
                @(posedge clk);
                #1;
                if (differs()) begin
                    failures = failures + 1;
                    if (failures <= SHOWN)
                        $display("%s clock %0d: got %0d %0d %b%b%b%b %0d %0d, expected %0d %0d %0d%0d%0d%0d %0d %0d",
                                 name, clocks, gcode, pcode, calmode, hold, done, fail, gain_count,
                                 phase_count, ex_gcode, ex_pcode, ex_calmode, ex_hold, ex_done,
                                 ex_fail, ex_gain, ex_phase);
                end
                clocks = clocks + 1;
            end
            $fclose(stream);

            $display("stream %s clocks %0d failures %0d", name, clocks, failures);
            streams        = streams + 1;
            total_clocks   = total_clocks + clocks;
            total_failures = total_failures + failures;
        end
        $fclose(listing);

        $display("logic bench: streams %0d clocks %0d failures %0d", streams, total_clocks, total_failures);
        $finish;
    end

endmodule
