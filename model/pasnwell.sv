// pasnwell timed model

`timescale 1ns / 1ps

module pasnwell #(
    // block figures of one corner, from the model bench
    parameter real T_WORDLINE = 0.0,   // CLK fall to wordline 50%, ns
    parameter real C_BL = 0.0,         // bitline, F
    parameter real V_TRIP = 0.0,       // sense stage DC trip, V
    parameter real I_READ = 0.0,       // selected cell into its bitline, mean over the swing to V_TRIP, A
    parameter real I_LEAK = 0.0,       // 63 held cells against it, A
    parameter real T_SENSE = 0.0,      // bitline at V_TRIP to sense output 50%, ns
    parameter real T_SHIFT = 0.0,      // sense output 50% to Q 50%, ns
    parameter real T_WRITE = 0.0,      // wordline 50% to the written cell flipped, ns
    parameter real I_STANDBY = 0.0,    // standby current a bit, CLK parked high, A

    // pin timing of the datasheet, ns
    parameter real T_SETUP = 50.0,     // A, D and WE stable before CLK falls
    parameter real T_HIGH = 200.0,     // least CLK high phase
    parameter real T_LOW = 300.0,      // least CLK low phase

    // longest CLK-low time over which the parked-clock bench holds Q, ns
    parameter real T_PARKED = 20000.0,
    // CLK low for longer than this counts as a clock stopped low, ns
    parameter real T_STOPPED = 1000.0
) (
    input  logic        CLK,
    input  logic [5:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    output logic [15:0] Q,

    // supplies, 1 when within their range
    input  logic        VDD,
    input  logic        VNW,
    input  logic        VCCD,
    input  logic        VSS
);

    localparam int WORDS = 64;
    localparam int BITS = 16;

    // Derived timing, all in ns
    real t_bitline;
    real t_access;
    real t_clock_to_q;
    real t_write_done;
    real i_standby_macro;

    logic [BITS-1:0] memory [WORDS];

    logic [5:0]      address;
    logic [BITS-1:0] data;
    logic            write;
    logic            powered;
    event            access_start;
    event            access_stop;

    // Check the parameters and derive the timing
    initial begin
        if (T_WORDLINE <= 0.0 || C_BL <= 0.0 || V_TRIP <= 0.0 || I_READ <= 0.0 || I_LEAK < 0.0
            || T_SENSE <= 0.0 || T_SHIFT <= 0.0 || T_WRITE <= 0.0 || I_STANDBY <= 0.0)
            $fatal(1, "pasnwell: a block figure is missing or not positive");
        if (I_READ <= I_LEAK)
            $fatal(1, "pasnwell: held-cell leakage %g A exceeds the read current %g A", I_LEAK, I_READ);

        t_bitline = C_BL * V_TRIP / (I_READ - I_LEAK) * 1e9;
        t_access = t_bitline + T_SENSE + T_SHIFT;
        t_clock_to_q = T_WORDLINE + t_access;
        t_write_done = T_WORDLINE + T_WRITE;
        i_standby_macro = I_STANDBY * WORDS * BITS;
        $display("pasnwell: access %.2f ns from the wordline, %.2f ns from CLK falling, write %.2f ns, standby %.3g A",
                 t_access, t_clock_to_q, t_write_done, i_standby_macro);
    end

    // Spoil one word, or every word when the address is unknown
    task automatic spoil(input logic [5:0] word);
        if ($isunknown(word)) foreach (memory[i]) memory[i] = 'x;
        else memory[word] = 'x;
    endtask

    // Power: losing VDD, VNW or ground loses the array, and losing any supply leaves Q undefined
    assign powered = (VDD === 1'b1) && (VNW === 1'b1) && (VCCD === 1'b1) && (VSS === 1'b0);

    int unsigned array_outages;
    int unsigned outages;

    always @(VDD, VNW, VCCD, VSS) begin
        if (!((VDD === 1'b1) && (VNW === 1'b1) && (VSS === 1'b0))) begin
            foreach (memory[word]) memory[word] = 'x;
            array_outages++;
        end
        if (!((VDD === 1'b1) && (VNW === 1'b1) && (VCCD === 1'b1) && (VSS === 1'b0))) outages++;
    end

    always @(powered) begin
        if (!powered) Q = 'x;
    end

    initial Q = 'x;

    // Pin changes for the setup check, with the address that the last change of A replaced
    realtime    changed = -1.0e9;
    realtime    address_changed = -1.0e9;
    logic [5:0] address_before;
    logic [5:0] address_now;

    always @(A, D, WE) begin
        changed = $realtime;
        if (A !== address_now) begin
            address_changed = $realtime;
            address_before = address_now;
            address_now = A;
        end
    end

    // Follow CLK. Only a clean 1 to 0 or 0 to 1 is an edge. CLK at X or Z, or a change out of it, may or
    // may not have closed the latches, so it leaves Q unknown and spoils any word that a write may reach.
    realtime fell = -1.0e9;
    realtime rose = -1.0e9;
    logic    clock_level = 1'bx;
    logic    clock_known = 1'b0;
    logic    accessing = 1'b0;

    always @(CLK) begin
        if ($isunknown(CLK) || (clock_known && $isunknown(clock_level))) begin
            unknown_clock();
            if (CLK === 1'b1) rose = $realtime;
            if (CLK === 1'b0) fell = $realtime;
        end else if (CLK === 1'b0) begin
            clock_fell();
        end else begin
            clock_rose();
        end
        clock_level = CLK;
        clock_known = 1'b1;
    end

    task automatic unknown_clock();
        if (accessing) begin
            if (write !== 1'b0) spoil(address);
            accessing = 1'b0;
            -> access_stop;
        end
        if (WE !== 1'b0) spoil(A);
        Q = 'x;
    endtask

    // Close the input latches and start the access phase, or spoil it when a rule is broken
    task automatic clock_fell();
        fell = $realtime;
        if (!((VDD === 1'b1) && (VNW === 1'b1) && (VSS === 1'b0))) return;
        if (VCCD !== 1'b1) begin
            $display("pasnwell: %0t CLK fell without VCCD, so the access is unknown", $realtime);
            address = 'x;
            data = 'x;
            write = 1'bx;
        end else if (fell - changed < T_SETUP) begin
            $display("pasnwell: %0t A, D or WE changed %.1f ns before CLK fell, under the %.0f ns setup",
                     $realtime, fell - changed, T_SETUP);
            if (WE !== 1'b0) begin
                spoil(A);
                if (fell - address_changed < T_SETUP) spoil(address_before);
            end
            Q = 'x;
            return;
        end else if (fell - rose < T_HIGH) begin
            $display("pasnwell: %0t CLK high for %.1f ns, under the %.0f ns least high phase",
                     $realtime, fell - rose, T_HIGH);
            if (WE !== 1'b0) spoil(A);
            Q = 'x;
            return;
        end else begin
            address = A;
            data = D;
            write = WE;
        end
        accessing = 1'b1;
        -> access_start;
    endtask

    // End the access phase, and spoil it when the low phase was too short
    task automatic clock_rose();
        rose = $realtime;
        if (!accessing) return;
        accessing = 1'b0;
        if (rose - fell < T_LOW) begin
            $display("pasnwell: %0t CLK low for %.1f ns, under the %.0f ns least low phase",
                     $realtime, rose - fell, T_LOW);
            if (write !== 1'b0) spoil(address);
            Q = 'x;
        end
        -> access_stop;
    endtask

    // Read or write through the access phase; an end before it completes, or a supply lost on the way,
    // leaves the result undefined. Only VDD, VNW and ground hold the array, so a write lands without VCCD.
    logic [BITS-1:0] word_read;
    int unsigned     access_array_outages;
    int unsigned     access_outages;

    always @(access_start) begin
        access_array_outages = array_outages;
        access_outages = outages;
        if ($isunknown(write) || $isunknown(address)) begin
            if (write !== 1'b0) spoil(address);
            Q = 'x;
        end else if (write) begin
            fork
                begin
                    #(t_write_done) if (array_outages == access_array_outages) memory[address] = data;
                    #(T_SENSE + T_SHIFT) if (outages == access_outages) Q = data;
                end
                @(access_stop) begin
                    if ($realtime - fell < t_write_done) memory[address] = 'x;
                    Q = 'x;
                end
            join_any
            disable fork;
        end else begin
            word_read = memory[address];
            fork
                #(t_clock_to_q) if (outages == access_outages) Q = word_read;
                @(access_stop) Q = 'x;
            join_any
            disable fork;
        end
    end

    // Clock stopped low: the wordline stays on, and Q holds only for the parked-clock bench's time
    initial forever begin
        @(access_start);
        fork
            begin
                #(T_STOPPED) $display("pasnwell: %0t CLK held low in standby; park CLK high to keep the wordlines off",
                                      $realtime);
                #(T_PARKED - T_STOPPED) begin
                    $display("pasnwell: %0t CLK low beyond %.0f ns, so Q is undefined", $realtime, T_PARKED);
                    Q = 'x;
                end
            end
            @(access_stop);
        join_any
        disable fork;
    end

endmodule
