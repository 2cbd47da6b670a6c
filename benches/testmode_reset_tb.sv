// ---------------------------------------------------------------------------
// testmode_reset_tb.sv  unknown and floating outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module testmode_reset_tb;

    localparam realtime Q0_HALF   = 2000.0;
    localparam realtime OUTT_HALF = 1750.0;
    localparam int      OUTPUTS   = 12;

    // Every input starts unknown, as at power-up
    logic       test;
    logic       q0;
    logic       outt;
    logic       mode0;
    logic       mode1;
    logic       clocks_on = 1'b0;
    wire  [9:0] tcnt;
    wire        tpass;
    wire        tdone;

    testmode dut (
        .test  (test),
        .q0    (q0),
        .outt  (outt),
        .mode0 (mode0),
        .mode1 (mode1),
        .tcnt  (tcnt),
        .tpass (tpass),
        .tdone (tdone)
    );

    logic [OUTPUTS-1:0] unknown = '0;
    integer             checks  = 0;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    // OUTT in /3.5 and started 613 ps after Q0, so no edges of the two meet
    initial begin
        wait (clocks_on);
        q0 = 1'b0;
        forever #Q0_HALF q0 = ~q0;
    end

    initial begin
        wait (clocks_on);
        outt = 1'b0;
        #613;
        forever #OUTT_HALF outt = ~outt;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic sample(input string step);
        logic [OUTPUTS-1:0] bits;

        bits = {tcnt, tpass, tdone};
        checks = checks + 1;
        for (int i = 0; i < OUTPUTS; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                unknown[i] = 1'b1;
        if ($isunknown(bits))
            $display("miss: %0s at %.3f ns: tcnt %b tpass %b tdone %b", step, $realtime / 1000.0,
                     tcnt, tpass, tdone);
    endtask

    task automatic q0_cycles(input integer count);
        #(count * 2 * Q0_HALF);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // TEST is pulled low with the clocks stopped, so the reset must act
    // without any clock edge.
    initial begin
        #1000;
        test  = 1'b0;
        mode0 = 1'b0;
        mode1 = 1'b1;
        #1000;
        sample("TEST low, clocks stopped");

        clocks_on = 1'b1;
        q0_cycles(20);
        sample("TEST low, clocks running");

        #1371;
        test = 1'b1;
        #1;
        sample("TEST released");
        q0_cycles(1);
        sample("1 Q0 cycle after release");
        q0_cycles(3);
        sample("4 Q0 cycles after release");
        q0_cycles(20);
        sample("window open");
        q0_cycles(520);
        sample("window done");

        test = 1'b0;
        #1;
        sample("TEST low after the window");

        q0_cycles(5);
        test = 1'b1;
        q0_cycles(100);
        test = 1'b0;
        #1;
        sample("TEST low inside a window");
        q0_cycles(5);
        sample("TEST held low");

        $display("reset checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
