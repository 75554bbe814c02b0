// =============================================================================
// gopiq_cal_cosim.sv  Vector wrapper of gopiq_cal for d_cosim
// =============================================================================
`timescale 1ns / 1ps

// d_cosim maps the instance's first port bit to the vector's MSB. Icarus
// under d_cosim stalls at time zero on a vector wider than 32 bits, so the
// outputs are split into a control vector and a count vector.
module gopiq_cal_cosim (
    input  logic [8:0]  din,
    output logic [15:0] dctl,
    output logic [27:0] dcnt
);

    logic [5:0]         gcode, pcode;
    logic               calmode, hold, done, fail;
    logic signed [13:0] phase_count, gain_count;

    gopiq_cal dut (
        .clk         (din[8]),
        .rst_n       (din[7]),
        .start       (din[6]),
        .period      (din[5:4]),
        .si          (din[3]),
        .sq          (din[2]),
        .ssum        (din[1]),
        .sdiff       (din[0]),
        .gcode       (gcode),
        .pcode       (pcode),
        .calmode     (calmode),
        .hold        (hold),
        .done        (done),
        .fail        (fail),
        .phase_count (phase_count),
        .gain_count  (gain_count)
    );

    assign dctl = {gcode, pcode, calmode, hold, done, fail};
    assign dcnt = {phase_count, gain_count};

endmodule
