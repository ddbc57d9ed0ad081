// ============================================================================
// osc_counter_cosim.sv    Vector-port wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector reliably, so the counter's
// ports are packed here: drive = {COMP, TEST, CLK}, sense = {TIMEOUT, DONE, COUNT}.
module osc_counter_cosim (
    input  logic [2:0]  drive,
    output logic [11:0] sense
);

    osc_counter counter (
        .CLK     (drive[0]),
        .TEST    (drive[1]),
        .COMP    (drive[2]),
        .COUNT   (sense[9:0]),
        .DONE    (sense[10]),
        .TIMEOUT (sense[11])
    );

endmodule
