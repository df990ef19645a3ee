// Production trim of the bank code. From code5 down, each bit is set and the divided clock is counted
// for 256 reference cycles, and the bit is kept while the count reaches the target. A last window counts
// the code above the result, or code 0 when no bit was kept, and the nearer of the two neighbours is kept
// (the lower on a tie). error flags a dead or paused div_clk, a missing or falling tune_ready, and a kept
// code whose count lies more than RESIDUAL_LIMIT from the target.
module trim_search #(
    // The counts of the two codes around the target differ by less than their step plus two counts, and
    // a correct search keeps the nearer, so 8 counts holds every target while the steps stay within 16 MHz.
    // A kept count more than 8 away means the target lies beyond the band, or near the middle of a wider
    // step; the drawn bank's carry steps reach about 19 MHz (trim_search document).
    parameter logic [11:0] RESIDUAL_LIMIT = 12'd8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        div_clk,
    input  logic        tune_ready,
    input  logic [11:0] target,
    input  logic [5:0]  code_in,
    output logic [5:0]  code,
    output logic        hold_tune,
    output logic        busy,
    output logic        done,
    output logic        error
);

    localparam logic [14:0] TUNE_TIMEOUT = 15'd32767;
    localparam logic [14:0] CLEAR_LAST = 15'd7;
    localparam logic [14:0] SETTLE_LAST = 15'd15;
    localparam logic [14:0] WINDOW_LAST = 15'd255;
    localparam logic [14:0] RETURN_LAST = 15'd7;
    localparam logic [2:0]  QUIET_LAST = 3'd6;

    localparam logic [2:0] READY = 3'd0;
    localparam logic [2:0] TUNE = 3'd1;
    localparam logic [2:0] SETTLE = 3'd2;
    localparam logic [2:0] COUNT = 3'd3;
    localparam logic [2:0] RETURN = 3'd4;

    // Reset synchronisers
    logic [1:0] ref_reset_pipe;
    logic [1:0] div_reset_pipe;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_pipe <= 2'b00;
        else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_pipe <= 2'b00;
        else        div_reset_pipe <= {div_reset_pipe[0], 1'b1};

    assign ref_rst_n = ref_reset_pipe[1];
    assign div_rst_n = div_reset_pipe[1];

    // Counter and activity on div_clk
    logic        window;
    logic        clear;
    logic [1:0]  window_pipe;
    logic [1:0]  clear_pipe;
    logic [11:0] div_count;
    logic [4:0]  div_activity;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            window_pipe  <= 2'b00;
            clear_pipe   <= 2'b00;
            div_count    <= 12'd0;
            div_activity <= 5'd0;
        end else begin
            window_pipe  <= {window_pipe[0], window};
            clear_pipe   <= {clear_pipe[0], clear};
            div_activity <= div_activity + 5'd1;
            if (clear_pipe[1])
                div_count <= 12'd0;
            else if (window_pipe[1])
                div_count <= div_count + 12'd1;
        end

    // Inputs, the window's return and div_clk activity
    logic [2:0] start_pipe;
    logic [1:0] tune_pipe;
    logic [1:0] return_pipe;
    logic [2:0] activity_pipe;
    logic       launch;
    logic       tuned;
    logic       running;
    logic       moved;

    // start_pipe resets high, so a start held through reset must fall and rise again to launch a search.
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            start_pipe    <= 3'b111;
            tune_pipe     <= 2'b00;
            return_pipe   <= 2'b00;
            activity_pipe <= 3'b000;
        end else begin
            start_pipe    <= {start_pipe[1:0], start};
            tune_pipe     <= {tune_pipe[0], tune_ready};
            return_pipe   <= {return_pipe[0], window_pipe[1]};
            activity_pipe <= {activity_pipe[1:0], div_activity[4]};
        end

    assign launch  = start_pipe[1] & ~start_pipe[2];
    assign tuned   = tune_pipe[1];
    assign running = return_pipe[1];
    assign moved   = activity_pipe[2] ^ activity_pipe[1];

    // Search registers
    logic [2:0]  state;
    logic [14:0] timer;
    logic [2:0]  quiet;
    logic        gap;
    logic        holding;
    logic        neighbour;
    logic        below;
    logic        seen;
    logic [2:0]  bit_index;
    logic [5:0]  code_reg;
    logic [5:0]  result;
    logic [11:0] kept_count;

    // Window's outcome
    logic        silent;
    logic        returned;
    logic        dead;
    logic [11:0] reading;
    logic        keep;
    logic [5:0]  next_result;
    logic        nearer_above;
    logic [11:0] final_count;

    function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
        distance = (a >= b) ? a - b : b - a;
    endfunction

    // div_activity[4] holds each level for 16 div_clk cycles, longer than a reference cycle anywhere in
    // the band, so its synchronised copy moves every few reference cycles while div_clk runs. Six quiet
    // cycles mark a gap.
    assign silent = quiet == QUIET_LAST;

    // div_count reaches clk_ref without a synchroniser. It is read only after the synchronised stop has
    // come back, at least two reference cycles after its last change, so that path has a cycle to settle.
    always_comb begin
        returned     = seen & ~running;
        dead         = ~returned & (timer == RETURN_LAST);
        reading      = (returned & ~gap & ~silent) ? div_count : 12'd0;
        keep         = reading >= target;
        next_result  = keep ? code_reg : result;

        // With no bit kept, kept_count holds code 1's count and this window counts code 0.
        nearer_above = below ? distance(kept_count, target) < distance(reading, target)
                             : distance(reading, target) < distance(kept_count, target);
        final_count  = (nearer_above ^ below) ? reading : kept_count;
    end

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state      <= READY;
            timer      <= 15'd0;
            quiet      <= 3'd0;
            gap        <= 1'b0;
            holding    <= 1'b0;
            neighbour  <= 1'b0;
            below      <= 1'b0;
            seen       <= 1'b0;
            bit_index  <= 3'd0;
            code_reg   <= 6'd0;
            result     <= 6'd0;
            kept_count <= 12'd0;
            window     <= 1'b0;
            clear      <= 1'b0;
            hold_tune  <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            error      <= 1'b0;
        end else begin
            // Gap watch
            if (moved)
                quiet <= 3'd0;
            else if (!silent)
                quiet <= quiet + 3'd1;
            if (silent)
                gap <= 1'b1;

            // tune_ready must hold from the first window to done
            if ((state == SETTLE || state == COUNT || state == RETURN) && !tuned)
                error <= 1'b1;

            case (state)
                READY:
                    if (launch) begin
                        holding   <= 1'b1;
                        hold_tune <= 1'b1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        error     <= 1'b0;
                        neighbour <= 1'b0;
                        below     <= 1'b0;
                        result    <= 6'd0;
                        code_reg  <= 6'd0;
                        timer     <= 15'd0;
                        state     <= TUNE;
                    end

                TUNE:
                    if (tuned) begin
                        bit_index <= 3'd5;
                        code_reg  <= 6'b100000;
                        timer     <= 15'd0;
                        clear     <= 1'b1;
                        gap       <= 1'b0;
                        state     <= SETTLE;
                    end else if (timer == TUNE_TIMEOUT) begin
                        hold_tune <= 1'b0;
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        error     <= 1'b1;
                        state     <= READY;
                    end else begin
                        timer <= timer + 15'd1;
                    end

                // The clear request outlasts the gap watch, so a div_clk that misses it is caught as a gap.
                SETTLE: begin
                    if (timer == CLEAR_LAST)
                        clear <= 1'b0;
                    if (timer == SETTLE_LAST) begin
                        window <= 1'b1;
                        seen   <= 1'b0;
                        timer  <= 15'd0;
                        state  <= COUNT;
                    end else begin
                        timer <= timer + 15'd1;
                    end
                end

                COUNT: begin
                    seen <= seen | running;
                    if (timer == WINDOW_LAST) begin
                        window <= 1'b0;
                        timer  <= 15'd0;
                        state  <= RETURN;
                    end else begin
                        timer <= timer + 15'd1;
                    end
                end

                RETURN: begin
                    seen <= seen | running;
                    if (returned || dead) begin
                        // A lost window reads 0 and the search goes on, so it still ends with done.
                        if (dead || gap || silent)
                            error <= 1'b1;
                        timer <= 15'd0;
                        clear <= 1'b1;
                        gap   <= 1'b0;

                        if (neighbour) begin
                            code_reg  <= nearer_above ? result + 6'd1 : result;
                            if (distance(final_count, target) > RESIDUAL_LIMIT)
                                error <= 1'b1;
                            clear     <= 1'b0;
                            hold_tune <= 1'b0;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            state     <= READY;
                        end else begin
                            result <= next_result;
                            if (keep)
                                kept_count <= reading;

                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                code_reg  <= next_result | (6'd1 << (bit_index - 3'd1));
                                state     <= SETTLE;
                            end else if (next_result == 6'd0) begin
                                neighbour  <= 1'b1;
                                below      <= 1'b1;
                                kept_count <= reading;
                                code_reg   <= 6'd0;
                                state      <= SETTLE;
                            end else if (next_result != 6'd63) begin
                                neighbour <= 1'b1;
                                code_reg  <= next_result + 6'd1;
                                state     <= SETTLE;
                            end else begin
                                if (distance(reading, target) > RESIDUAL_LIMIT)
                                    error <= 1'b1;
                                code_reg  <= next_result;
                                clear     <= 1'b0;
                                hold_tune <= 1'b0;
                                busy      <= 1'b0;
                                done      <= 1'b1;
                                state     <= READY;
                            end
                        end
                    end else begin
                        timer <= timer + 15'd1;
                    end
                end

                default:
                    state <= READY;
            endcase
        end

    assign code = holding ? code_reg : code_in;

endmodule
