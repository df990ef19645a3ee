`timescale 1ps/1fs
// Reset test of trim_search, whose registers start unknown
module reset_tb;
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

    logic [9:0]  outputs;
    logic [9:0]  unknown;
    integer      unknown_before;
    integer      unknown_bits;
    integer      samples;
    integer      i;

    trim_search dut (.*);

    assign outputs = {code, hold_tune, busy, done, error};

    initial begin
        clk_ref = 1'b0;
        forever #15625 clk_ref = ~clk_ref;
    end

    // 2440 MHz divided by 8
    initial begin
        div_clk = 1'b0;
        forever #1639.344 div_clk = ~div_clk;
    end

    task automatic sample;
        for (i = 0; i < 10; i = i + 1)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        samples = samples + 1;
    endtask

    initial begin
        rst_n = 1'b1;
        start = 1'b0;
        tune_ready = 1'b0;
        target = 12'd2440;
        code_in = 6'b101101;
        unknown = 10'd0;
        samples = 0;

        // registers unknown before reset
        #200_000;
        unknown_before = 0;
        for (i = 0; i < 10; i = i + 1)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_before = unknown_before + 1;

        // Assert reset between clock edges, because it is asynchronous.
        #7_000 rst_n = 1'b0;
        #1_000 sample;
        repeat (4) @(negedge clk_ref) sample;
        #3_000 rst_n = 1'b1;
        repeat (200) begin
            @(negedge clk_ref) sample;
            @(posedge div_clk) #100 sample;
        end

        unknown_bits = 0;
        for (i = 0; i < 10; i = i + 1)
            unknown_bits = unknown_bits + unknown[i];
        $display("unknown_before = %0d", unknown_before);
        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end
endmodule
