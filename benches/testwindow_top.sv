// ---------------------------------------------------------------------------
// testwindow_top.sv   test logic as an ngspice d_cosim instance
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module testwindow_top (
    input  logic       test,
    input  logic       q0,
    input  logic       outt,
    input  logic       mode0,
    input  logic       mode1,
    output logic [9:0] tcnt,
    output logic       tpass,
    output logic       tdone
);

    testmode logic_under_test (
        .test  (test),
        .q0    (q0),
        .outt  (outt),
        .mode0 (mode0),
        .mode1 (mode1),
        .tcnt  (tcnt),
        .tpass (tpass),
        .tdone (tdone)
    );

endmodule
