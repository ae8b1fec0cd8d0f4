// Self-checking bench of ctrl driving the element model, with the reset test of ctrl from unknown inputs.

`timescale 1ns / 1ps

module logic_tb;

    localparam int  FAILURE_LINES = 20;
    localparam real RF_AMPLITUDE = 0.01;     // V peak
    localparam real RF_PHASE_STEP = 37.0;    // degrees from one model check to the next
    localparam real PHASE_TOLERANCE = 0.01;  // degree
    localparam real GAIN_TOLERANCE = 0.01;   // dB
    localparam real PI = 3.14159265358979;
    localparam int  TIME_LIMIT = 100000;     // ns of simulated time

    // At nominal units the model gives 2/7 of the plan's ideal output for each volt of RF amplitude, since
    // the two shares are averaged and the plan's 7/4 scale is no part of the circuit.
    localparam real MODEL_SCALE = 2.0 / 7.0;

    logic       rst_n;
    logic       strobe = 1'b0;
    logic [1:0] test_mode = 2'd0;
    logic [7:0] code = 8'h00;
    logic [2:0] wa, wb;
    logic       sa, sb;
    real        rf_phase = 0.0;
    real        out_i, out_q;

    logic [7:0] decoded [0:255];   // {wa, wb, sa, sb} of every code
    logic [7:0] list [0:63];       // codes of the characterisation list
    real        ideal_phase [0:255];
    real        ideal_gain [0:255];

    integer checks = 0;
    integer failures = 0;
    integer model_checks = 0;
    integer index;

    ctrl control (.*);
    element_model model (.wa(wa), .wb(wb), .sa(sa), .sb(sb), .rf_amplitude(RF_AMPLITUDE), .rf_phase(rf_phase),
                         .out_i(out_i), .out_q(out_q));
    logic_reset reset_test ();

    // TABLES
    task automatic load_tables;
        reg [1023:0] decode_file, list_file, ideal_file;
        integer file, found;
        real phase, gain;

        if (!$value$plusargs("decode=%s", decode_file) || !$value$plusargs("list=%s", list_file)
            || !$value$plusargs("ideal=%s", ideal_file))
            $fatal(1, "missing +decode=, +list= or +ideal= table");
        $readmemh(decode_file, decoded);
        $readmemh(list_file, list);
        if ($isunknown(decoded[255]) || $isunknown(list[63]))
            $fatal(1, "incomplete decoder or list table");

        file = $fopen(ideal_file, "r");
        if (file == 0)
            $fatal(1, "cannot open the ideal output table %0s", ideal_file);
        for (int entry = 0; entry < 256; entry++) begin
            found = $fscanf(file, "%f %f\n", phase, gain);
            if (found != 2)
                $fatal(1, "ideal output table ends at entry %0d", entry);
            ideal_phase[entry] = phase;
            ideal_gain[entry] = gain;
        end
        $fclose(file);
    endtask

    // CHECKS
    task automatic fail(input string where, input string what);
        failures = failures + 1;
        if (failures <= FAILURE_LINES)
            $display("FAIL %s: %s", where, what);
    endtask

    // Each state counts two checks, the control bits against the decoder table and the model's output,
    // turned back by the RF phase, against the ideal output of the expected code.
    task automatic expect_code(input logic [7:0] value, input string where);
        logic [7:0] seen;
        real phase, gain, phase_error, gain_error;

        seen = {wa, wb, sa, sb};
        checks = checks + 1;
        if ($isunknown(seen) || seen !== decoded[value])
            fail(where, $sformatf("control bits %b, expected %b for code 0x%02h", seen, decoded[value], value));

        rf_phase = RF_PHASE_STEP * (model_checks % 10);
        model_checks = model_checks + 1;
        #1;
        phase = $atan2(out_q, out_i) * 180.0 / PI - rf_phase;
        phase_error = phase - ideal_phase[value];
        phase_error = phase_error - 360.0 * $floor((phase_error + 180.0) / 360.0);
        gain = 20.0 * $log10($sqrt(out_i * out_i + out_q * out_q) / (RF_AMPLITUDE * MODEL_SCALE));
        gain_error = gain - ideal_gain[value];
        checks = checks + 1;
        if (!(phase_error <= PHASE_TOLERANCE && phase_error >= -PHASE_TOLERANCE
              && gain_error <= GAIN_TOLERANCE && gain_error >= -GAIN_TOLERANCE))
            fail(where, $sformatf("model phase %.3f deg and gain %.3f dB, expected %.3f deg and %.3f dB for code 0x%02h",
                                  phase - 360.0 * $floor((phase + 180.0) / 360.0), gain, ideal_phase[value],
                                  ideal_gain[value], value));
    endtask

    task automatic pulse_strobe;
        #5 strobe = 1'b1;
        #5 strobe = 1'b0;
        #5;
    endtask

    initial begin
        #TIME_LIMIT $fatal(1, "bench still running after %0d ns", TIME_LIMIT);
    end

    initial begin
        load_tables();

        // RESET
        // rst_n starts unknown and falls at 1 ns, so the flops see a falling edge as at power-up.
        #1 rst_n = 1'b0;
        #2 expect_code(8'h07, "reset");
        #6 rst_n = 1'b1;
        #5 expect_code(8'h07, "after reset release");

        // NORMAL MODE
        for (index = 0; index < 256; index = index + 1) begin
            code = index[7:0];
            pulse_strobe();
            expect_code(index[7:0], "normal mode");
        end
        code = 8'h3C;
        #5 expect_code(8'hFF, "code change without strobe");

        // RESERVED MODE 3 LOADS LIKE NORMAL MODE
        test_mode = 2'd3;
        for (index = 0; index < 256; index = index + 37) begin
            code = index[7:0];
            pulse_strobe();
            expect_code(index[7:0], "mode 3");
        end

        // MODE 1, TWO PASSES AND A BIT
        test_mode = 2'd1;
        code = 8'hA5;
        #5 expect_code(8'hDE, "mode change without strobe");
        for (index = 0; index < 140; index = index + 1) begin
            pulse_strobe();
            expect_code(list[index % 64], "mode 1 list");
        end

        // MODE 2, PAST ONE WRAP
        test_mode = 2'd2;
        for (index = 0; index < 300; index = index + 1) begin
            pulse_strobe();
            expect_code(index[7:0], "mode 2 list");
        end

        // RESTART ON MODE CHANGE
        test_mode = 2'd1;
        for (index = 0; index < 5; index = index + 1) begin
            pulse_strobe();
            expect_code(list[index], "mode 1 after mode 2");
        end
        test_mode = 2'd2;
        pulse_strobe();
        expect_code(8'h00, "mode 2 after mode 1");
        pulse_strobe();
        expect_code(8'h01, "mode 2 second strobe");
        test_mode = 2'd0;
        code = 8'h9B;
        pulse_strobe();
        expect_code(8'h9B, "normal mode after mode 2");
        test_mode = 2'd2;
        pulse_strobe();
        expect_code(8'h00, "mode 2 after normal mode");

        // RESET IN THE MIDDLE OF MODE 1
        test_mode = 2'd1;
        for (index = 0; index < 9; index = index + 1)
            pulse_strobe();
        expect_code(list[8], "mode 1 before reset");
        #2 rst_n = 1'b0;
        #2 expect_code(8'h07, "reset during mode 1");
        #1 rst_n = 1'b1;
        for (index = 0; index < 3; index = index + 1) begin
            pulse_strobe();
            expect_code(list[index], "mode 1 after reset");
        end

        // RESET IN THE MIDDLE OF MODE 2
        test_mode = 2'd2;
        for (index = 0; index < 5; index = index + 1)
            pulse_strobe();
        expect_code(8'h04, "mode 2 before reset");
        #2 rst_n = 1'b0;
        #2 expect_code(8'h07, "reset during mode 2");
        #1 rst_n = 1'b1;
        pulse_strobe();
        expect_code(8'h00, "mode 2 after reset");
        pulse_strobe();
        expect_code(8'h01, "mode 2 second strobe after reset");
        test_mode = 2'd1;

        // RESET WHILE THE STROBE IS HIGH
        #5 strobe = 1'b1;
        #2 rst_n = 1'b0;
        #2 expect_code(8'h07, "reset with strobe high");
        #1 rst_n = 1'b1;
        #2 strobe = 1'b0;
        pulse_strobe();
        expect_code(list[0], "first strobe after reset with strobe high");

        // SUMMARY
        wait (reset_test.done);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_test.unknowns);
        $finish;
    end

endmodule


// Reset of a second ctrl whose inputs all start unknown, counting the output bits left X or Z.
module logic_reset;

    logic       rst_n;
    logic       strobe;
    logic [1:0] test_mode;
    logic [7:0] code;
    logic [2:0] wa, wb;
    logic       sa, sb;

    integer unknowns = 0;
    logic   done = 1'b0;

    ctrl control (.*);

    function automatic integer unknown_bits(input logic [7:0] bits);
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (bits[bit_index] === 1'bx || bits[bit_index] === 1'bz)
                unknown_bits = unknown_bits + 1;
    endfunction

    // Only rst_n is ever driven. strobe, test_mode and code stay X, so no strobe edge can occur.
    initial begin
        #1 rst_n = 1'b0;
        #2 unknowns = unknowns + unknown_bits({wa, wb, sa, sb});
        #2 rst_n = 1'b1;
        #5 unknowns = unknowns + unknown_bits({wa, wb, sa, sb});
        done = 1'b1;
    end

endmodule
