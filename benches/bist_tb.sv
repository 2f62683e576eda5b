// March C- self-test bench

`timescale 1ns / 1ps

module bist_tb #(
    parameter bit FAST = 0
);

    import bist_faults::*;

    localparam real PERIOD = 1000.0;
    localparam int WORDS = 64;
    localparam int OPERATIONS = 10 * WORDS;
    localparam int DONE_WITHIN = 4;
    localparam int CYCLE_LIMIT = 20000;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        vdd = 1'b1;
    logic [5:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_we;
    logic [15:0] mem_q;
    logic        busy;
    logic        done;
    logic        fail;
    logic [5:0]  fail_address;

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

    bist_memory #(.FAST(FAST)) memory (
        .CLK(clk),
        .A(mem_a),
        .D(mem_d),
        .WE(mem_we),
        .Q(mem_q),
        .VDD(vdd),
        .VNW(1'b1),
        .VCCD(1'b1),
        .VSS(1'b0)
    );

    // Run the clock at 1 MHz, parked high at the start
    always #(PERIOD / 2) clk = !clk;

    // Stop a run that never ends
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) $fatal(1, "bist_tb: no end after %0d cycles", CYCLE_LIMIT);
    end

    int failures = 0;
    int case_number = 0;
    string faults = "";

    // Give the operation of the march at an index: its address, write enable and the value written or read
    task automatic march_step(input int index, output int address, output logic write, output logic value);
        int element;
        int word;
        if (index < WORDS) begin
            address = index;
            write = 1'b1;
            value = 1'b0;
        end else if (index < 9 * WORDS) begin
            element = 1 + (index - WORDS) / (2 * WORDS);
            word = ((index - WORDS) % (2 * WORDS)) / 2;
            write = (index - WORDS) % 2;
            address = element >= 3 ? WORDS - 1 - word : word;
            value = (element == 2 || element == 4) ^ write;
        end else begin
            address = index - 9 * WORDS;
            write = 1'b0;
            value = 1'b0;
        end
    endtask

    function automatic string kind_text(input kind_t kind);
        case (kind)
            STUCK_AT_0: return "stuck-at 0";
            STUCK_AT_1: return "stuck-at 1";
            CANNOT_RISE: return "cannot rise";
            CANNOT_FALL: return "cannot fall";
            RISE_INVERTS: return "inverted by a rise";
            RISE_SETS_0: return "set to 0 by a rise";
            RISE_SETS_1: return "set to 1 by a rise";
            FALL_INVERTS: return "inverted by a fall";
            FALL_SETS_0: return "set to 0 by a fall";
            default: return "set to 1 by a fall";
        endcase
    endfunction

    // Plant a fault of one cell
    task automatic cell_fault(input kind_t kind, input int word, input int bit_number);
        memory.plant(kind, word, bit_number, 0, 0);
        if (faults != "") faults = {faults, ", "};
        faults = {faults, $sformatf("%0d.%0d %s", word, bit_number, kind_text(kind))};
    endtask

    // Plant a coupling fault: a transition of the aggressor cell acts on the victim cell
    task automatic coupling_fault(input kind_t kind, input int aggressor_word, input int aggressor_bit,
                                  input int victim_word, input int victim_bit);
        memory.plant(kind, victim_word, victim_bit, aggressor_word, aggressor_bit);
        if (faults != "") faults = {faults, ", "};
        faults = {faults, $sformatf("%0d.%0d %s in %0d.%0d", victim_word, victim_bit, kind_text(kind),
                                    aggressor_word, aggressor_bit)};
    endtask

    // Run the march over the planted faults and judge the verdict
    task automatic run_case(input logic fails, input int first_address);
        int mismatches = 0;
        int address;
        logic write;
        logic value;
        string verdict;
        string expected;
        string found;

        case_number++;

        // cycle VDD so that every case starts from an unknown array
        @(negedge clk) vdd = 1'b0;
        repeat (2) @(negedge clk);
        vdd = 1'b1;

        // start the march for one cycle
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // follow every operation as the macro latches it
        for (int index = 0; index < OPERATIONS; index++) begin
            @(negedge clk);
            march_step(index, address, write, value);
            if (mem_a !== address || mem_we !== write || (write && mem_d !== {16{value}})
                || busy !== 1'b1 || done !== 1'b0) begin
                if (mismatches == 0)
                    $display("  operation %0d: A %0d WE %b D %h busy %b done %b, expected A %0d WE %b D %h",
                             index, mem_a, mem_we, mem_d, busy, done, address, write, {16{value}});
                mismatches++;
            end
        end

        // wait for done
        for (int cycle = 0; cycle < DONE_WITHIN && done !== 1'b1; cycle++) @(negedge clk);
        if (done !== 1'b1) $fatal(1, "bist_tb: case %0d, done never came", case_number);

        expected = "pass";
        if (fails) expected = $sformatf("fail at %0d", first_address);
        found = "fail unknown";
        if (fail === 1'b1) found = $sformatf("fail at %0d", fail_address);
        if (fail === 1'b0) found = "pass";
        if (faults == "") faults = "clean";
        verdict = "right";
        if (found != expected || busy !== 1'b0 || mismatches != 0) begin
            verdict = "WRONG";
            failures++;
        end
        $display("case %0d, %s: %s, expected %s, %0d of %0d operations out of order, %s",
                 case_number, faults, found, expected, mismatches, OPERATIONS, verdict);

        memory.clear();
        faults = "";
    endtask

    // Check that reset leaves the controller idle
    task automatic check_reset(input string when);
        if (busy !== 1'b0 || done !== 1'b0 || fail !== 1'b0 || mem_we !== 1'b0) begin
            failures++;
            $display("reset %s: busy %b done %b fail %b mem_we %b, expected all 0, WRONG", when, busy, done, fail, mem_we);
        end else begin
            $display("reset %s: idle", when);
        end
    endtask

    initial begin
        $display("bist_tb: %s model", FAST ? "fast" : "slow");

        // apply reset, released between clock edges
        #100 rst_n = 1'b0;
        #10 check_reset("at power-up");
        repeat (2) @(negedge clk);
        #100 rst_n = 1'b1;

        run_case(1'b0, 0);

        // single cells, at both ends of the array
        cell_fault(STUCK_AT_0, 0, 0);
        run_case(1'b1, 0);
        cell_fault(STUCK_AT_1, 63, 15);
        run_case(1'b1, 63);
        cell_fault(STUCK_AT_1, 21, 7);
        run_case(1'b1, 21);
        cell_fault(CANNOT_RISE, 63, 3);
        run_case(1'b1, 63);
        cell_fault(CANNOT_RISE, 37, 8);
        run_case(1'b1, 37);
        cell_fault(CANNOT_FALL, 0, 12);
        run_case(1'b1, 0);

        // two faults: the first read to fail sets the address. Both stuck-at 1 cells fail the first
        // r0, which ascends, and both cells that cannot fall first fail the r0 of down(r0,w1).
        cell_fault(STUCK_AT_1, 40, 2);
        cell_fault(STUCK_AT_1, 7, 11);
        run_case(1'b1, 7);
        cell_fault(CANNOT_FALL, 10, 1);
        cell_fault(CANNOT_FALL, 50, 9);
        run_case(1'b1, 50);

        // inverting coupling, aggressor below and above the victim
        coupling_fault(RISE_INVERTS, 0, 4, 63, 4);
        run_case(1'b1, 63);
        coupling_fault(RISE_INVERTS, 63, 0, 0, 5);
        run_case(1'b1, 0);
        coupling_fault(RISE_INVERTS, 31, 6, 32, 6);
        run_case(1'b1, 32);

        // Setting coupling. A victim set to 1 from above fails only the r0 of down(r0,w1). Victims set
        // to 0 from below fail only the r1 of down(r1,w0), which must reach the higher one first.
        coupling_fault(RISE_SETS_1, 62, 14, 5, 14);
        run_case(1'b1, 5);
        coupling_fault(RISE_SETS_1, 1, 2, 33, 9);
        run_case(1'b1, 33);
        coupling_fault(RISE_SETS_0, 63, 7, 0, 7);
        run_case(1'b1, 0);
        coupling_fault(RISE_SETS_0, 5, 3, 30, 3);
        coupling_fault(RISE_SETS_0, 40, 10, 60, 10);
        run_case(1'b1, 60);

        // Falling aggressors below the victim. A victim set to 0 fails only the r1 of up(r1,w0), and one
        // set to 1 only the final r0.
        coupling_fault(FALL_SETS_0, 0, 9, 44, 9);
        run_case(1'b1, 44);
        coupling_fault(FALL_SETS_1, 20, 13, 63, 13);
        run_case(1'b1, 63);
        coupling_fault(FALL_INVERTS, 63, 1, 2, 1);
        run_case(1'b1, 2);

        // reset in the middle of a march, then a clean march
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (300) @(negedge clk);
        #100 rst_n = 1'b0;
        #10 check_reset("in a march");
        repeat (2) @(negedge clk);
        #100 rst_n = 1'b1;
        run_case(1'b0, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
