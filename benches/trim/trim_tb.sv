`timescale 1fs/1fs
// trim_search between a 32 MHz reference and a divided clock set by the cocotb bench
module trim_tb;
    logic        clk_ref;
    logic        rst_n;
    logic        start;
    logic        div_clk;
    logic        tune_ready;
    logic [11:0] target;
    logic [5:0]  code_in;
    logic [5:0]  code;
    logic        hold_tune;
    logic        busy;
    logic        done;
    logic        error;

    // The bench writes half_period_fs whenever code moves. A zero stops div_clk after its pending edge.
    logic [31:0] half_period_fs;
    logic [31:0] rises;
    logic [63:0] last_rise_fs;

    trim_search dut (.*);

    initial begin
        clk_ref = 1'b0;
        forever #15_625_000 clk_ref = ~clk_ref;
    end

    initial begin
        div_clk = 1'b0;
        rises = 32'd0;
        last_rise_fs = 64'd0;
        half_period_fs = 32'd0;
        forever begin
            if (half_period_fs == 32'd0) begin
                @(half_period_fs);
            end else begin
                #(half_period_fs) div_clk = ~div_clk;
                if (div_clk) begin
                    rises = rises + 32'd1;
                    last_rise_fs = $time;
                end
            end
        end
    end
endmodule
