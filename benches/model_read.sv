// Critical read on the timed model

`timescale 1ns / 1ps

module model_read #(
    parameter real T_WORDLINE = 0.0,
    parameter real C_BL = 0.0,
    parameter real V_TRIP = 0.0,
    parameter real I_READ = 0.0,
    parameter real I_LEAK = 0.0,
    parameter real T_SENSE = 0.0,
    parameter real T_SHIFT = 0.0,
    parameter real T_WRITE = 0.0,
    parameter real I_STANDBY = 0.0
);

    localparam logic [15:0] CHECKER = 16'h5555;
    localparam int SELECTED = 21;
    localparam int UNSELECTED = 42;

    logic        clk = 1'b1;
    logic [5:0]  address = '0;
    logic [15:0] data = '0;
    logic        write = 1'b0;
    logic [15:0] q;
    realtime     fell;
    realtime     changed;

    pasnwell #(
        .T_WORDLINE(T_WORDLINE), .C_BL(C_BL), .V_TRIP(V_TRIP), .I_READ(I_READ), .I_LEAK(I_LEAK),
        .T_SENSE(T_SENSE), .T_SHIFT(T_SHIFT), .T_WRITE(T_WRITE), .I_STANDBY(I_STANDBY)
    ) macro (
        .CLK(clk), .A(address), .D(data), .WE(write), .Q(q),
        .VDD(1'b1), .VNW(1'b1), .VCCD(1'b1), .VSS(1'b0)
    );

    // 1 MHz clock, pins launched just after the rising edge
    always #500 clk = ~clk;

    task automatic cycle(input logic operation, input int row, input logic [15:0] word);
        @(posedge clk);
        #2;
        write = operation;
        address = 6'(row);
        data = word;
    endtask

    // Write both rows, read the other one, then the critical read, which turns every bit of Q
    initial begin
        cycle(1'b1, UNSELECTED, ~CHECKER);
        cycle(1'b1, SELECTED, CHECKER);
        cycle(1'b0, UNSELECTED, ~CHECKER);
        cycle(1'b0, SELECTED, CHECKER);
        @(negedge clk);
        fell = $realtime;
        if (q !== ~CHECKER) $fatal(1, "model_read: Q is %h before the critical read, not %h", q, ~CHECKER);
        @(q);
        changed = $realtime;
        @(posedge clk);
        if (q !== CHECKER) $fatal(1, "model_read: the critical read gave %h, not %h", q, CHECKER);
        $display("model_clock_to_q_ns = %.4f", changed - fell);
        $display("model_access_ns = %.4f", macro.t_access);
        $display("model_bitline_ns = %.4f", macro.t_bitline);
        $finish;
    end

    // Stop a run that hangs, by cycles
    initial begin
        repeat (10) @(posedge clk);
        $fatal(1, "model_read: the critical read did not end within 10 cycles");
    end

endmodule
