// Macro model with planted faults

`timescale 1ns / 1ps

package bist_faults;

    typedef enum int {
        STUCK_AT_0,
        STUCK_AT_1,
        CANNOT_RISE,
        CANNOT_FALL,
        RISE_INVERTS,
        RISE_SETS_0,
        RISE_SETS_1,
        FALL_INVERTS,
        FALL_SETS_0,
        FALL_SETS_1
    } kind_t;

endpackage

module bist_memory #(
    parameter bit FAST = 0
) (
    input  logic        CLK,
    input  logic [5:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    output logic [15:0] Q,
    input  logic        VDD,
    input  logic        VNW,
    input  logic        VCCD,
    input  logic        VSS
);

    import bist_faults::*;

    // The slow set puts Q exactly at the specification's 250 ns from the wordline: 100 fF charged
    // to the 0.42 V trip by 204 nA less 4 nA of held-cell leakage takes 210 ns, then 25 ns of sense
    // and 15 ns of up-shift. Its 50 ns wordline then puts Q at the datasheet's bound, 300 ns after
    // CLK falls.
    localparam real T_WORDLINE = FAST ? 4.0 : 50.0;
    localparam real C_BL = 100e-15;
    localparam real V_TRIP = 0.42;
    localparam real I_READ = FAST ? 10e-6 : 204e-9;
    localparam real I_LEAK = FAST ? 52e-9 : 4e-9;
    localparam real T_SENSE = FAST ? 3.0 : 25.0;
    localparam real T_SHIFT = FAST ? 2.0 : 15.0;
    localparam real T_WRITE = FAST ? 5.0 : 100.0;
    localparam real I_STANDBY = FAST ? 2e-9 : 10e-9;

    pasnwell #(
        .T_WORDLINE(T_WORDLINE),
        .C_BL(C_BL),
        .V_TRIP(V_TRIP),
        .I_READ(I_READ),
        .I_LEAK(I_LEAK),
        .T_SENSE(T_SENSE),
        .T_SHIFT(T_SHIFT),
        .T_WRITE(T_WRITE),
        .I_STANDBY(I_STANDBY)
    ) macro (.*);

    // Planted faults
    localparam int MOST = 4;

    kind_t kind [MOST];
    int    word [MOST];
    int    cell_bit [MOST];
    int    aggressor_word [MOST];
    int    aggressor_bit [MOST];
    int    planted = 0;

    task automatic clear();
        planted = 0;
    endtask

    task automatic plant(input kind_t new_kind, input int new_word, input int new_bit,
                         input int new_aggressor_word, input int new_aggressor_bit);
        if (planted == MOST) $fatal(1, "bist_memory: more than %0d faults", MOST);
        kind[planted] = new_kind;
        word[planted] = new_word;
        cell_bit[planted] = new_bit;
        aggressor_word[planted] = new_aggressor_word;
        aggressor_bit[planted] = new_aggressor_bit;
        planted++;
    endtask

    // Record each access and the word it overwrites
    logic [5:0]  access_address;
    logic [15:0] access_data;
    logic        access_write;
    logic [15:0] previous;

    always @(negedge CLK) begin
        access_address = A;
        access_data = D;
        access_write = (WE === 1'b1) && (VDD === 1'b1);
        previous = macro.memory[A];
    end

    // Apply the faults to the array once the access phase ends
    logic rising;
    logic falling;

    always @(posedge CLK) begin
        for (int i = 0; i < planted; i++) begin
            rising = access_write && access_address == aggressor_word[i]
                     && previous[aggressor_bit[i]] === 1'b0 && access_data[aggressor_bit[i]] === 1'b1;
            falling = access_write && access_address == aggressor_word[i]
                      && previous[aggressor_bit[i]] === 1'b1 && access_data[aggressor_bit[i]] === 1'b0;
            case (kind[i])
                STUCK_AT_0:
                    macro.memory[word[i]][cell_bit[i]] = 1'b0;
                STUCK_AT_1:
                    macro.memory[word[i]][cell_bit[i]] = 1'b1;
                CANNOT_RISE:
                    if (access_write && access_address == word[i] && previous[cell_bit[i]] === 1'b0)
                        macro.memory[word[i]][cell_bit[i]] = 1'b0;
                CANNOT_FALL:
                    if (access_write && access_address == word[i] && previous[cell_bit[i]] === 1'b1)
                        macro.memory[word[i]][cell_bit[i]] = 1'b1;
                RISE_INVERTS:
                    if (rising) macro.memory[word[i]][cell_bit[i]] = !macro.memory[word[i]][cell_bit[i]];
                RISE_SETS_0:
                    if (rising) macro.memory[word[i]][cell_bit[i]] = 1'b0;
                RISE_SETS_1:
                    if (rising) macro.memory[word[i]][cell_bit[i]] = 1'b1;
                FALL_INVERTS:
                    if (falling) macro.memory[word[i]][cell_bit[i]] = !macro.memory[word[i]][cell_bit[i]];
                FALL_SETS_0:
                    if (falling) macro.memory[word[i]][cell_bit[i]] = 1'b0;
                FALL_SETS_1:
                    if (falling) macro.memory[word[i]][cell_bit[i]] = 1'b1;
            endcase
        end
    end

endmodule
