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

    // BANK TABLE
    // The bank settings {sine, cosine} are tabulated over {step, amplitude}, so the decoder is a 6-input table.
    function automatic logic [383:0] bank_table();
        logic [5:0] entry;
        logic [6:0] product;
        logic [2:0] sine;
        bank_table = '0;
        for (int index = 0; index < 64; index++) begin
            entry   = index[5:0];
            product = ({3'b000, entry[5:3], 1'b1}) * ({4'b0000, entry[2:0]} + 7'd1);
            sine    = product[6:4];
            bank_table[6 * index +: 6] = {sine, entry[2:0] - sine};
        end
    endfunction

    localparam logic [383:0] BANKS = bank_table();

    // DECODER
    function automatic logic [7:0] decode(input logic [7:0] value);
        logic [1:0] quadrant;
        logic [2:0] sine, cosine;
        quadrant       = value[7:6];
        {sine, cosine} = BANKS[6 * value[5:0] +: 6];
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
    // upcoming holds the entry or code that the next strobe presents if test_mode stays as it is, so a list
    // continues from registers alone and code and test_mode only steer the last multiplexers. Reset leaves
    // mode_seen at normal mode, so the first strobe in mode 1 or 2 after reset restarts the list at entry 0,
    // as after any other change of test_mode. upcoming is read only after such a restart has loaded it, so it
    // resets to 0 rather than 1 to keep set flops off this path.
    logic [1:0] mode_seen;
    logic [7:0] upcoming;
    logic [7:0] continued_word;
    logic [7:0] next_word;

    always_comb begin
        if (mode_seen == MODE_LIST)
            continued_word = decode(list_code(upcoming[5:0]));
        else
            continued_word = decode(upcoming);

        // Mode 3 is reserved and behaves as normal mode. Mode 1 uses the low six bits, so it wraps at 64.
        if (test_mode != MODE_LIST && test_mode != MODE_ALL)
            next_word = decode(code);
        else if (test_mode != mode_seen)
            next_word = test_mode == MODE_LIST ? decode(list_code(6'd0)) : decode(8'd0);
        else
            next_word = continued_word;
    end

    // OUTPUT REGISTER
    // Every control bit is registered, so all of them move on the same edge. The bits that reset to 1 are held
    // inverted in flops that reset to 0 and inverted again at the port, because the kit's set flops are much
    // slower from clock to output at the slow corner.
    localparam logic [7:0] RESET_WORD = decode(RESET_CODE);

    logic [7:0] word_held;

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            mode_seen <= 2'd0;
            upcoming  <= 8'd0;
            word_held <= 8'd0;
        end else begin
            mode_seen <= test_mode;
            upcoming  <= test_mode != mode_seen ? 8'd1 : upcoming + 8'd1;
            word_held <= next_word ^ RESET_WORD;
        end
    end

    assign {wa, wb, sa, sb} = word_held ^ RESET_WORD;

endmodule
