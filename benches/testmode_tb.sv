// ---------------------------------------------------------------------------
// testmode_tb.sv      self-checking testbench of the test mode
// ---------------------------------------------------------------------------

`timescale 1ps/1fs

module testmode_tb;

    // Event kinds and check fields of the train files
    localparam int KIND_Q0    = 0;
    localparam int KIND_OUTT  = 1;
    localparam int KIND_TEST  = 2;
    localparam int KIND_MODE  = 3;
    localparam int KIND_CHECK = 4;
    localparam int KIND_DELAY = 5;
    localparam int DONT_CARE  = 2;
    localparam int MODES      = 3;

    logic       test  = 1'b0;
    logic       q0    = 1'b0;
    logic       outt  = 1'b0;
    logic       mode0 = 1'b0;
    logic       mode1 = 1'b0;
    logic [9:0] tcnt;
    logic       tpass;
    logic       tdone;
    logic       outt_at_clock;

    testmode dut (
        .test  (test),
        .q0    (q0),
        .outt  (outt_at_clock),
        .mode0 (mode0),
        .mode1 (mode1),
        .tcnt  (tcnt),
        .tpass (tpass),
        .tdone (tdone)
    );

    // ------------------------------------------------------------------------
    // Routed crossing delays
    // ------------------------------------------------------------------------

    // With GATES the DUT is the routed netlist, annotated from the SDF file named
    // by SDF, and a case's crossing delays are ignored.
`ifdef GATES
    assign outt_at_clock = outt;

    initial $sdf_annotate(`SDF, dut);

    task automatic set_crossing(input integer rise_fs, input integer fall_fs,
                                input integer clock_fs, input integer late_rise_fs,
                                input integer late_fall_fs);
    endtask

    task automatic clear_crossing();
    endtask
`else
    // A case may set the routed delays of the window crossing. Both strobes are
    // then rebuilt here from the DUT's decode and forced onto the DUT's own, so
    // that their rising and falling edges reach the first synchroniser stages
    // with their own delays after the launching Q0 edge, and OUTT reaches the
    // OUTT flip-flops late by its clock delay. Other cases see the RTL without
    // delays.
    logic    crossing       = 1'b0;
    realtime strobe_rise    = 0.0;
    realtime strobe_fall    = 0.0;
    realtime clock_delay    = 0.0;
    realtime late_rise      = 0.0;
    realtime late_fall      = 0.0;
    logic    strobe         = 1'b0;
    logic    strobe_at_sync = 1'b0;
    logic    late           = 1'b0;
    logic    late_at_sync   = 1'b0;
    logic    outt_late      = 1'b0;

    always @(negedge q0 or negedge dut.q0_reset_n)
        if (!dut.q0_reset_n) strobe <= 1'b0;
        else                 strobe <= dut.strobe_decoded;

    always @(posedge q0 or negedge dut.q0_reset_n)
        if (!dut.q0_reset_n) late <= 1'b0;
        else                 late <= strobe;

    always @(strobe)
        strobe_at_sync <= #(strobe ? strobe_rise : strobe_fall) strobe;

    always @(late)
        late_at_sync <= #(late ? late_rise : late_fall) late;

    always @(outt)
        outt_late <= #(clock_delay) outt;

    assign outt_at_clock = crossing ? outt_late : outt;

    task automatic set_crossing(input integer rise_fs, input integer fall_fs,
                                input integer clock_fs, input integer late_rise_fs,
                                input integer late_fall_fs);
        strobe_rise = rise_fs / 1000.0;
        strobe_fall = fall_fs / 1000.0;
        clock_delay = clock_fs / 1000.0;
        late_rise   = late_rise_fs / 1000.0;
        late_fall   = late_fall_fs / 1000.0;
        crossing    = 1'b1;
        force dut.strobe = strobe_at_sync;
        force dut.strobe_late = late_at_sync;
    endtask

    task automatic clear_crossing();
        if (crossing) begin
            release dut.strobe;
            release dut.strobe_late;
            crossing    = 1'b0;
            strobe_rise = 0.0;
            strobe_fall = 0.0;
            clock_delay = 0.0;
            late_rise   = 0.0;
            late_fall   = 0.0;
        end
    endtask
`endif

    integer cases          = 0;
    integer checks         = 0;
    integer failures       = 0;
    integer late_results   = 0;
    integer exact_checks   [MODES];
    integer exact_failures [MODES];

    // Results taken from the late window, where the early one was not exact
    // (the routed netlist keeps none of these names)
`ifndef GATES
    always @(posedge tdone)
        if (!dut.exact && dut.late_exact)
            late_results = late_results + 1;
`endif

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string name, input longint time_fs, input integer done,
                         input integer pass, input integer low, input integer high,
                         input integer tag);
        logic good;

        good = (tdone === done[0]) && !$isunknown(tcnt)
               && tcnt >= low && tcnt <= high
               && (pass == DONT_CARE || tpass === pass[0]);
        checks = checks + 1;
        if (tag < MODES)
            exact_checks[tag] = exact_checks[tag] + 1;
        if (!good) begin
            failures = failures + 1;
            if (tag < MODES)
                exact_failures[tag] = exact_failures[tag] + 1;
            $display("miss: %0s at %.3f ns: tdone %b tpass %b tcnt %0d, expected tdone %0d tpass %0s tcnt %0d to %0d",
                     name, time_fs / 1.0e6, tdone, tpass, tcnt, done,
                     pass == DONT_CARE ? "any" : (pass ? "1" : "0"), low, high);
        end
    endtask

    // ------------------------------------------------------------------------
    // One case file
    // ------------------------------------------------------------------------

    // Case times count from the start of the case, which begins with TEST
    // low for 20 ns so that every case starts from reset.
    task automatic run_case(input string path);
        integer     file, fields, kind, a, b, c, d, e;
        longint     event_fs, origin_fs, now_fs;
        string      name;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %0s", path);
            $fatal(1);
        end
        name = path.substr(0, path.len() - 5);
        for (int i = path.len() - 1; i >= 0; i--)
            if (path[i] == "/") begin
                name = path.substr(i + 1, path.len() - 5);
                break;
            end

        test = 1'b0;
        #20000;
        clear_crossing();
        origin_fs = longint'($realtime * 1000.0);
        cases = cases + 1;

        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d\n", event_fs, kind, a, b, c, d, e);
            if (fields == -1)
                break;
            if (fields != 7) begin
                $display("error: %0s: line with %0d fields", path, fields);
                $fatal(1);
            end
            now_fs = longint'($realtime * 1000.0) - origin_fs;
            if (event_fs < now_fs) begin
                $display("error: %0s: events out of order at %0d fs", path, event_fs);
                $fatal(1);
            end
            if (event_fs > now_fs)
                #((event_fs - now_fs) / 1000.0);

            case (kind)
                KIND_Q0:    q0   = a[0];
                KIND_OUTT:  outt = a[0];
                KIND_TEST:  test = a[0];
                KIND_MODE:  {mode0, mode1} = {a[0], b[0]};
                KIND_CHECK: check(name, event_fs, a, b, c, d, e);
                KIND_DELAY: set_crossing(a, b, c, d, e);
                default: begin
                    $display("error: %0s: unknown event kind %0d", path, kind);
                    $fatal(1);
                end
            endcase
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // Cases from the list, then the figures
    // ------------------------------------------------------------------------

    initial begin
        string  list_path, path;
        integer list, modes_passed;

        for (int m = 0; m < MODES; m++) begin
            exact_checks[m]   = 0;
            exact_failures[m] = 0;
        end

        if (!$value$plusargs("cases=%s", list_path)) begin
            $display("error: no +cases=FILE");
            $fatal(1);
        end
        list = $fopen(list_path, "r");
        if (list == 0) begin
            $display("error: cannot open %0s", list_path);
            $fatal(1);
        end
        while ($fscanf(list, "%s\n", path) == 1)
            run_case(path);
        $fclose(list);

        if (cases == 0) begin
            $display("error: no cases in %0s", list_path);
            $fatal(1);
        end

        // A mode passes when it was checked and every exact-count check held
        modes_passed = 0;
        for (int m = 0; m < MODES; m++)
            if (exact_checks[m] > 0 && exact_failures[m] == 0)
                modes_passed = modes_passed + 1;

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("late results = %0d", late_results);
        $display("failures = %0d", failures);
        $display("modes_passed = %0d", modes_passed);
        $finish;
    end

endmodule
