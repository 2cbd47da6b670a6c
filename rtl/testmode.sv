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

    // While the ring holds R0 (its state in /4 after start-up) OUTT rises a few
    // hundred ps after q0 rises, so the strobe is launched on q0's falling edge
    // and reaches the synchroniser about half a q0 period clear of that OUTT
    // edge. Both rising edges meet OUTT at the same position, because 504 q0
    // cycles are whole rotation cycles in every mode.
    logic strobe;

    always_ff @(negedge q0 or negedge q0_reset_n)
        if (!q0_reset_n) strobe <= 1'b0;
        else             strobe <= strobe_decoded;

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
    logic [1:0] mode_meta;
    logic [1:0] mode_sync;
    logic [1:0] mode_last;
    logic [2:0] mode_valid;

    always_ff @(posedge outt or negedge outt_reset_n)
        if (!outt_reset_n) begin
            strobe_sync <= '0;
            mode_meta   <= '0;
            mode_sync   <= '0;
            mode_last   <= '0;
            mode_valid  <= '0;
        end else begin
            strobe_sync <= {strobe_sync[1:0], strobe};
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

    // Window in the OUTT domain
    // The first strobe opens the count and the second closes it.
    logic strobe_rise;
    logic opened;
    logic counting;
    logic closed;

    assign strobe_rise = strobe_sync[1] && !strobe_sync[2];

    always_ff @(posedge outt or negedge outt_reset_n)
        if (!outt_reset_n) begin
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

    always_ff @(posedge outt or negedge outt_reset_n)
        if (!outt_reset_n) begin
            tcnt        <= '0;
            low_full    <= 1'b0;
            middle_full <= 1'b0;
            full        <= 1'b0;
        end else if (counting && !full) begin
            tcnt[3:0] <= tcnt[3:0] + 4'd1;
            low_full  <= (tcnt[3:0] == 4'he);
            full      <= (tcnt == 10'h3fe);

            if (low_full) begin
                tcnt[6:4]   <= tcnt[6:4] + 3'd1;
                middle_full <= (tcnt[6:4] == 3'd6);
                if (middle_full) tcnt[9:7] <= tcnt[9:7] + 3'd1;
            end
        end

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
    always_ff @(posedge outt or negedge outt_reset_n)
        if (!outt_reset_n) begin
            tdone <= 1'b0;
            tpass <= 1'b0;
        end else if (closed && !tdone) begin
            tdone <= 1'b1;
            tpass <= mode_legal && !mixed && !recent_change[0] && (tcnt == expected);
        end

endmodule

