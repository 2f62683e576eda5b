// Self-test controller reset test

`timescale 1ns / 1ps

module bist_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int OUTPUTS = 32;
    localparam int CYCLE_LIMIT = 1000;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [15:0] driven_q;
    logic        model_q;
    logic [5:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_we;
    logic [15:0] mem_q;
    logic [15:0] macro_q;
    logic        busy;
    logic        done;
    logic        fail;
    logic [5:0]  fail_address;

    assign mem_q = model_q ? macro_q : driven_q;

    pasnwell_bist controller (
        .clk,
        .rst_n,
        .start,
        .mem_a,
        .mem_d,
        .mem_we,
        .mem_q,
        .busy,
        .done,
        .fail,
        .fail_address
    );

    bist_memory #(.FAST(1)) memory (
        .CLK(clk),
        .A(mem_a),
        .D(mem_d),
        .WE(mem_we),
        .Q(macro_q),
        .VDD(1'b1),
        .VNW(1'b1),
        .VCCD(1'b1),
        .VSS(1'b0)
    );

    // Mark every output bit seen unknown while watching, every 10 ns
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    logic               watching = 1'b0;
    realtime            first_seen = 0;

    assign outputs = {mem_a, mem_d, mem_we, busy, done, fail, fail_address};

    always #10 begin
        if (watching) begin
            for (int i = 0; i < OUTPUTS; i++) begin
                if ($isunknown(outputs[i])) begin
                    if (unknown == '0) first_seen = $realtime;
                    unknown[i] = 1'b1;
                end
            end
        end
    end

    // Count the cycles of the clock
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) $fatal(1, "bist_reset_tb: no end after %0d cycles", CYCLE_LIMIT);
    end

    int seed = 7;

    initial begin
        // hold reset with every input unknown, the clock too
        clk = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        model_q = 1'b0;
        driven_q = 'x;
        #200 rst_n = 1'b0;
        #20 watching = 1'b1;
        #2780 clk = 1'b1;

        // toggle the clock with start and Q unknown, then random, still in reset
        repeat (6) #(PERIOD / 2) clk = !clk;
        repeat (8) begin
            start = $random(seed);
            driven_q = $random(seed);
            #(PERIOD / 4) start = $random(seed);
            driven_q = $random(seed);
            #(PERIOD / 4) clk = !clk;
        end
        fork
            forever #(PERIOD / 2) clk = !clk;
        join_none

        // release reset between clock edges, with Q from a clean memory
        start = 1'b0;
        model_q = 1'b1;
        #(PERIOD / 4) rst_n = 1'b1;
        $display("bist_reset_tb: reset released at %.0f ns", $realtime);

        // run idle, then a whole march
        repeat (20) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (done !== 1'b1) @(negedge clk);
        repeat (10) @(negedge clk);

        $display("bist_reset_tb: march ended with busy %b done %b fail %b", busy, done, fail);
        if (unknown != '0)
            $display("bist_reset_tb: unknown outputs %b (mem_a, mem_d, mem_we, busy, done, fail, fail_address), first at %.0f ns",
                     unknown, first_seen);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
