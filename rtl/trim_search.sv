// Production trim of the bank code. From code5 down, each bit is set and the divided clock is counted
// for 256 reference cycles, and the bit is kept while the count reaches the target. The code above the
// result is counted last, and the nearer of the two is kept (the lower on a tie). The counter runs on
// div_clk, and its window opens and closes through two-flop synchronisers in both directions.
module trim_search (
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
    localparam logic [14:0] SETTLE_LAST = 15'd15;
    localparam logic [14:0] WINDOW_LAST = 15'd255;
    localparam logic [14:0] RETURN_LAST = 15'd7;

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

    // Counter on div_clk
    logic        window;
    logic [1:0]  window_pipe;
    logic        window_last;
    logic [11:0] div_count;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            window_pipe <= 2'b00;
            window_last <= 1'b0;
            div_count   <= 12'd0;
        end else begin
            window_pipe <= {window_pipe[0], window};
            window_last <= window_pipe[1];
            if (window_pipe[1])
                div_count <= window_last ? div_count + 12'd1 : 12'd1;
        end

    // Inputs and the window's return
    logic [2:0] start_pipe;
    logic [1:0] tune_pipe;
    logic [1:0] return_pipe;
    logic       launch;
    logic       tuned;
    logic       running;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            start_pipe  <= 3'b000;
            tune_pipe   <= 2'b00;
            return_pipe <= 2'b00;
        end else begin
            start_pipe  <= {start_pipe[1:0], start};
            tune_pipe   <= {tune_pipe[0], tune_ready};
            return_pipe <= {return_pipe[0], window_pipe[1]};
        end

    assign launch  = start_pipe[1] & ~start_pipe[2];
    assign tuned   = tune_pipe[1];
    assign running = return_pipe[1];

    // Search registers
    logic [2:0]  state;
    logic [14:0] timer;
    logic        holding;
    logic        neighbour;
    logic        kept;
    logic        seen;
    logic [2:0]  bit_index;
    logic [5:0]  code_reg;
    logic [5:0]  result;
    logic [11:0] kept_count;

    // Window's outcome
    logic        returned;
    logic        dead;
    logic [11:0] reading;
    logic        keep;
    logic [5:0]  next_result;
    logic        nearer_above;

    function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
        distance = (a >= b) ? a - b : b - a;
    endfunction

    // div_count reaches clk_ref without a synchroniser. It is read only after the synchronised stop has
    // come back, at least two reference cycles after its last change, so that path has a cycle to settle.
    always_comb begin
        returned     = seen & ~running;
        dead         = ~returned & (timer == RETURN_LAST);
        reading      = returned ? div_count : 12'd0;
        keep         = reading >= target;
        next_result  = keep ? code_reg : result;
        nearer_above = kept & (distance(reading, target) < distance(kept_count, target));
    end

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state      <= READY;
            timer      <= 15'd0;
            holding    <= 1'b0;
            neighbour  <= 1'b0;
            kept       <= 1'b0;
            seen       <= 1'b0;
            bit_index  <= 3'd0;
            code_reg   <= 6'd0;
            result     <= 6'd0;
            kept_count <= 12'd0;
            window     <= 1'b0;
            hold_tune  <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            error      <= 1'b0;
        end else begin
            case (state)
                READY:
                    if (launch) begin
                        holding   <= 1'b1;
                        hold_tune <= 1'b1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        error     <= 1'b0;
                        neighbour <= 1'b0;
                        kept      <= 1'b0;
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

                SETTLE:
                    if (timer == SETTLE_LAST) begin
                        window <= 1'b1;
                        seen   <= 1'b0;
                        timer  <= 15'd0;
                        state  <= COUNT;
                    end else begin
                        timer <= timer + 15'd1;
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
                        // A dead div_clk reads 0 and the search goes on, so it still ends with done.
                        if (dead)
                            error <= 1'b1;
                        timer <= 15'd0;

                        if (neighbour) begin
                            code_reg  <= nearer_above ? code_reg : result;
                            hold_tune <= 1'b0;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            state     <= READY;
                        end else begin
                            result <= next_result;
                            if (keep) begin
                                kept       <= 1'b1;
                                kept_count <= reading;
                            end

                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                code_reg  <= next_result | (6'd1 << (bit_index - 3'd1));
                                state     <= SETTLE;
                            end else if (next_result != 6'd63) begin
                                neighbour <= 1'b1;
                                code_reg  <= next_result + 6'd1;
                                state     <= SETTLE;
                            end else begin
                                code_reg  <= next_result;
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
