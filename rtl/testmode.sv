// ---------------------------------------------------------------------------
// testmode.sv         production test window, edge count and compare
// ---------------------------------------------------------------------------

module testmode (
    input  logic       test,
    input  logic       q0,
    input  logic       outt,
    input  logic       mode0,
    input  logic       mode1,
    output logic [9:0] tcnt,
    output logic       tpass,
    output logic       tdone
);

    // Window and strobe in q0 cycles, expected counts per decoded mode
    localparam logic [9:0] LEAD          = 10'd8;
    localparam logic [9:0] CLOSE         = 10'd512;
    localparam int         STROBE_CYCLES = 4;
    localparam logic [9:0] COUNT_DIV4    = 10'd504;
    localparam logic [9:0] COUNT_UP      = 10'd448;
    localparam logic [9:0] COUNT_DOWN    = 10'd576;

    // -----------------------------------------------------------------------
    // q0 domain
    // -----------------------------------------------------------------------

    // Reset release
    logic [1:0] q0_release;

    always_ff @(posedge q0 or negedge test)
        if (!test) q0_release <= '0;
        else       q0_release <= {q0_release[0], 1'b1};

    logic q0_reset_n;
    assign q0_reset_n = q0_release[1];

    // Window timer, stops at CLOSE (bit 9 set)
    // The upper six bits step on a carry registered one count ahead, which
    // keeps the increment short at the slow corner.
    logic [9:0] q0_cycles;
    logic       q0_low_full;

    always_ff @(posedge q0 or negedge q0_reset_n)
        if (!q0_reset_n) begin
            q0_cycles   <= '0;
            q0_low_full <= 1'b0;
        end else if (!q0_cycles[9]) begin
            q0_cycles[3:0] <= q0_cycles[3:0] + 4'd1;
            q0_low_full    <= (q0_cycles[3:0] == 4'he);
            if (q0_low_full) q0_cycles[9:4] <= q0_cycles[9:4] + 6'd1;
        end

    // Window gate and strobe
    // Each end of the window is sent as a rising strobe STROBE_CYCLES long, so
    // that start and stop take the same edge through the same flops and wires
    // into the OUTT domain. The strobe is decoded on q0's rising edge, one
    // cycle ahead of its launch.
    logic                     gate;
    logic [STROBE_CYCLES-1:0] gate_history;
    logic                     strobe_decoded;

    assign gate = (q0_cycles >= LEAD - 10'd1) && (q0_cycles < CLOSE - 10'd1);

    always_ff @(posedge q0 or negedge q0_reset_n)
        if (!q0_reset_n) begin
            gate_history   <= '0;
            strobe_decoded <= 1'b0;
        end else begin
            gate_history   <= {gate_history[STROBE_CYCLES-2:0], gate};
            strobe_decoded <= gate ^ gate_history[STROBE_CYCLES-1];
        end

    // Each strobe is launched twice, on q0's falling edge (early) and on the
    // rising edge after it (late), half a q0 period (2 T_in) apart. OUTT edges
    // are at least 3.5 T_in apart, so an OUTT edge can meet at most one of the
    // two at the first synchroniser stage, and the other window's count is
    // exact. Both rising edges of one launch meet OUTT at the same position,
    // because 504 q0 cycles are whole rotation cycles in every mode.
    logic strobe;
    logic strobe_late;

    always_ff @(negedge q0 or negedge q0_reset_n)
        if (!q0_reset_n) strobe <= 1'b0;
        else             strobe <= strobe_decoded;

    always_ff @(posedge q0 or negedge q0_reset_n)
        if (!q0_reset_n) strobe_late <= 1'b0;
        else             strobe_late <= strobe;

    // -----------------------------------------------------------------------
    // OUTT domain
    // -----------------------------------------------------------------------

    // Reset release
    logic [1:0] outt_release;

    always_ff @(posedge outt or negedge test)
        if (!test) outt_release <= '0;
        else       outt_release <= {outt_release[0], 1'b1};

    logic outt_reset_n;
    assign outt_reset_n = outt_release[1];

    // Synchronisers
    // The third strobe stage only finds the rising edge.
    logic [2:0] strobe_sync;
    logic [2:0] late_sync;
    logic [1:0] mode_meta;
    logic [1:0] mode_sync;
    logic [1:0] mode_last;
    logic [2:0] mode_valid;

    always_ff @(posedge outt or negedge outt_reset_n)
        if (!outt_reset_n) begin
            strobe_sync <= '0;
            late_sync   <= '0;
            mode_meta   <= '0;
            mode_sync   <= '0;
            mode_last   <= '0;
            mode_valid  <= '0;
        end else begin
            strobe_sync <= {strobe_sync[1:0], strobe};
            late_sync   <= {late_sync[1:0], strobe_late};
            mode_meta   <= {mode1, mode0};
            mode_sync   <= mode_meta;
            mode_last   <= mode_sync;
            mode_valid  <= {mode_valid[1:0], 1'b1};
        end

    // Expected count
    logic [9:0] expected;
    logic       mode_legal;

    always_comb begin
        mode_legal = 1'b1;
        case (mode_sync)
            2'b00:   expected = COUNT_DIV4;
            2'b01:   expected = COUNT_UP;
            2'b10:   expected = COUNT_DOWN;
            default: begin
                expected   = COUNT_DIV4;
                mode_legal = 1'b0;
            end
        endcase
    end

    // Windows in the OUTT domain
    // The first strobe opens a count and the second closes it, one window for
    // each launch.
    logic       strobe_rise;
    logic       late_rise;
    logic       opened;
    logic       closed;
    logic       late_closed;
    logic [9:0] count;
    logic [9:0] late_count;

    assign strobe_rise = strobe_sync[1] && !strobe_sync[2];
    assign late_rise   = late_sync[1] && !late_sync[2];

    window early_window (
        .outt         (outt),
        .reset_n      (outt_reset_n),
        .strobe_rise  (strobe_rise),
        .opened       (opened),
        .closed       (closed),
        .count        (count)
    );

    window late_window (
        .outt         (outt),
        .reset_n      (outt_reset_n),
        .strobe_rise  (late_rise),
        .opened       (),
        .closed       (late_closed),
        .count        (late_count)
    );

    // Mode watch
    // A decoded change taken on OUTT edge n first alters the period ending on
    // edge n. The count trails the strobe by three edges, so a change taken two
    // edges before the first counted one already mixes the window. The watch,
    // which starts on the opening strobe's edge, also takes the two edges
    // before that, one because the mode bits can reach the first rank an edge
    // early through the clock tree and one to spare. Changes are registered
    // before the watch to keep the path into mixed short.
    logic       mode_changed;
    logic [2:0] recent_change;
    logic       watching;
    logic       mixed;

    assign mode_changed = mode_valid[2] && (mode_sync != mode_last);
    assign watching     = strobe_rise || opened;

    always_ff @(posedge outt or negedge outt_reset_n)
        if (!outt_reset_n) begin
            recent_change <= '0;
            mixed         <= 1'b0;
        end else begin
            recent_change <= {recent_change[1:0], mode_changed};
            if (watching && !tdone && |recent_change)
                mixed <= 1'b1;
        end

    // Result, held until TEST falls
    // Both counts are final on the edge after their closes, and are compared
    // there, so that the result is taken one edge later from registers. TDONE
    // follows one edge after TPASS and TCNT, so that a tester taking them on
    // TDONE's rising edge reads settled values. TCNT follows the early count
    // and takes the late one only where the early count is not exact and the
    // late one is.
    logic settled;
    logic exact;
    logic late_exact;
    logic taken;

    always_ff @(posedge outt or negedge outt_reset_n)
        if (!outt_reset_n) begin
            settled    <= 1'b0;
            exact      <= 1'b0;
            late_exact <= 1'b0;
            taken      <= 1'b0;
            tdone      <= 1'b0;
            tpass      <= 1'b0;
            tcnt       <= '0;
        end else if (!taken) begin
            settled    <= closed && late_closed;
            exact      <= (count == expected);
            late_exact <= (late_count == expected);
            tcnt       <= count;
            if (settled) begin
                taken <= 1'b1;
                tpass <= mode_legal && !mixed && !recent_change[0] && (exact || late_exact);
                if (!exact && late_exact) tcnt <= late_count;
            end
        end else begin
            tdone <= 1'b1;
        end

endmodule


// ---------------------------------------------------------------------------
// One counting window, opened and closed by strobe rises
// ---------------------------------------------------------------------------

module window (
    input  logic       outt,
    input  logic       reset_n,
    input  logic       strobe_rise,
    output logic       opened,
    output logic       closed,
    output logic [9:0] count
);

    logic counting;

    always_ff @(posedge outt or negedge reset_n)
        if (!reset_n) begin
            opened   <= 1'b0;
            counting <= 1'b0;
            closed   <= 1'b0;
        end else if (strobe_rise) begin
            opened   <= 1'b1;
            counting <= !opened;
            closed   <= opened;
        end

    // Edge count
    // Segments of 4, 3 and 3 bits, each stepped by a carry registered one count
    // ahead, keep the increment within one OUTT period at the slow corner. The
    // count holds at 1023 so that an overflow never wraps onto a good count.
    logic low_full;
    logic middle_full;
    logic full;

    always_ff @(posedge outt or negedge reset_n)
        if (!reset_n) begin
            count       <= '0;
            low_full    <= 1'b0;
            middle_full <= 1'b0;
            full        <= 1'b0;
        end else if (counting && !full) begin
            count[3:0] <= count[3:0] + 4'd1;
            low_full   <= (count[3:0] == 4'he);
            full       <= (count == 10'h3fe);

            if (low_full) begin
                count[6:4]  <= count[6:4] + 3'd1;
                middle_full <= (count[6:4] == 3'd6);
                if (middle_full) count[9:7] <= count[9:7] + 3'd1;
            end
        end

endmodule
