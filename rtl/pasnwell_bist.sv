// pasnwell March C- self-test

module pasnwell_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    // macro pins
    output logic [5:0]  mem_a,
    output logic [15:0] mem_d,
    output logic        mem_we,
    input  logic [15:0] mem_q,

    // result
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [5:0]  fail_address
);

    // March C- elements: (w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) (r0)
    localparam int ELEMENTS = 6;
    localparam logic [5:0] LAST = 6'd63;

    logic [2:0]  element;
    logic [5:0]  address;
    logic        second;
    logic        running;

    logic        descending;
    logic        two_ops;
    logic        read_op;
    logic        read_value;
    logic        write_value;

    logic        check;
    logic [15:0] expected;
    logic [5:0]  check_address;

    logic        element_end;
    logic        last_op;

    // Decode the current operation of the element
    always_comb begin
        descending = (element == 3'd3) || (element == 3'd4);
        two_ops = (element != 3'd0) && (element != 3'd5);
        read_value = (element == 3'd2) || (element == 3'd4);
        write_value = (element == 3'd1) || (element == 3'd3);
        read_op = (element != 3'd0) && !second;
        element_end = (descending ? (address == 6'd0) : (address == LAST)) && (second || !two_ops);
        last_op = element_end && (element == 3'(ELEMENTS - 1));
    end

    // Drive the macro, launched on the rising edge like every pin of the macro
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mem_a <= '0;
            mem_d <= '0;
            mem_we <= 1'b0;
        end else if (running) begin
            mem_a <= address;
            mem_d <= {16{read_op ? 1'b0 : write_value}};
            mem_we <= !read_op;
        end else begin
            mem_we <= 1'b0;
        end
    end

    // Step through the elements
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            element <= '0;
            address <= '0;
            second <= 1'b0;
        end else if (!running) begin
            if (start && !busy) begin
                running <= 1'b1;
                element <= '0;
                address <= '0;
                second <= 1'b0;
            end
        end else if (last_op) begin
            running <= 1'b0;
        end else if (element_end) begin
            element <= element + 3'd1;
            address <= (element == 3'd2 || element == 3'd3) ? LAST : 6'd0;
            second <= 1'b0;
        end else if (two_ops && !second) begin
            second <= 1'b1;
        end else begin
            second <= 1'b0;
            address <= descending ? address - 6'd1 : address + 6'd1;
        end
    end

    // Compare each read on the next rising edge, when Q of the access phase is valid
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check <= 1'b0;
            expected <= '0;
            check_address <= '0;
        end else begin
            check <= running && read_op;
            expected <= {16{read_value}};
            check_address <= address;
        end
    end

    // Keep the first failing address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fail <= 1'b0;
            fail_address <= '0;
        end else if (start && !busy) begin
            fail <= 1'b0;
            fail_address <= '0;
        end else if (check && !fail && (mem_q !== expected)) begin
            fail <= 1'b1;
            fail_address <= check_address;
        end
    end

    // Report busy until the last compare, then done
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start && !busy) begin
            busy <= 1'b1;
            done <= 1'b0;
        end else if (busy && !running && !check) begin
            busy <= 1'b0;
            done <= 1'b1;
        end
    end

endmodule
