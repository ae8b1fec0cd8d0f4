// Code register, phase and amplitude decoder, and test-mode sequencer of the vector modulator.

`timescale 1ns / 1ps

module ctrl (
    input  logic       rst_n,      // asynchronous, active low
    input  logic       strobe,     // rising edge is the only clock
    input  logic [1:0] test_mode,
    input  logic [7:0] code,
    output logic [2:0] wa,
    output logic [2:0] wb,
    output logic       sa,
    output logic       sb
);

    localparam logic [1:0] MODE_LIST = 2'd1;  // 64-state characterisation list
    localparam logic [1:0] MODE_ALL  = 2'd2;  // all 256 codes
    localparam logic [7:0] RESET_CODE = 8'h07;

    // DECODER
    function automatic logic [7:0] decode(input logic [7:0] value);
        logic [1:0] quadrant;
        logic [2:0] step, amplitude, sine, cosine;
        logic [6:0] product;
        quadrant  = value[7:6];
        step      = value[5:3];
        amplitude = value[2:0];
        product   = ({3'b000, step, 1'b1}) * ({4'b0000, amplitude} + 7'd1);
        sine      = product[6:4];
        cosine    = amplitude - sine;
        if (quadrant[0])
            decode[7:2] = {sine, cosine};
        else
            decode[7:2] = {cosine, sine};
        decode[1] = (quadrant == 2'd0) || (quadrant == 2'd3);
        decode[0] = !quadrant[1];
    endfunction

    // LIST ENTRIES
    function automatic logic [7:0] list_code(input logic [5:0] entry);
        if (!entry[5])
            list_code = {entry[4:0], 3'b111};
        else
            list_code = {entry[4:3], 3'b100, entry[2:0]};
    endfunction

    // SEQUENCER
    // Reset leaves mode_seen at normal mode, so the first strobe in mode 1 or 2 after reset sees a mode
    // change and presents entry 0, as after any other change of test_mode.
    logic [1:0] mode_seen;
    logic [7:0] position;
    logic [7:0] next_position;
    logic [7:0] next_code;

    always_comb begin
        if (test_mode != mode_seen)
            next_position = 8'd0;
        else
            next_position = position + 8'd1;

        // Mode 3 is reserved and behaves as normal mode. Mode 1 uses the low six bits, so it wraps at 64.
        case (test_mode)
            MODE_LIST: next_code = list_code(next_position[5:0]);
            MODE_ALL:  next_code = next_position;
            default:   next_code = code;
        endcase
    end

    // OUTPUT REGISTER
    // The decoded code is registered rather than the code itself, so every control bit moves on the same edge.
    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            mode_seen <= 2'd0;
            position  <= 8'd0;
            {wa, wb, sa, sb} <= decode(RESET_CODE);
        end else begin
            mode_seen <= test_mode;
            position  <= next_position;
            {wa, wb, sa, sb} <= decode(next_code);
        end
    end

endmodule
