// Self-checking Icarus testbench of ctrl against tables computed from the plan's equations.

`timescale 1ns / 1ps

module ctrl_tb;

    logic       rst_n;
    logic       strobe = 1'b0;
    logic [1:0] test_mode = 2'd0;
    logic [7:0] code = 8'h00;
    logic [2:0] wa, wb;
    logic       sa, sb;

    logic [7:0] decoded [0:255];  // {wa, wb, sa, sb} of every code
    logic [7:0] list [0:63];      // codes of the characterisation list

    integer checks = 0;
    integer failures = 0;
    integer index;
    reg [1023:0] decode_file, list_file;

    ctrl dut (.*);

    // CHECKS
    task automatic expect_code(input logic [7:0] value, input string where);
        logic [7:0] seen;
        seen = {wa, wb, sa, sb};
        checks = checks + 1;
        if ($isunknown(seen) || seen !== decoded[value]) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL %s: outputs %b, expected %b (code 0x%02h)", where, seen, decoded[value], value);
        end
    endtask

    task automatic pulse_strobe;
        #5 strobe = 1'b1;
        #5 strobe = 1'b0;
        #5;
    endtask

    initial begin
        if (!$value$plusargs("decode=%s", decode_file) || !$value$plusargs("list=%s", list_file)) begin
            $display("FAIL missing +decode= or +list= table");
            $finish;
        end
        $readmemh(decode_file, decoded);
        $readmemh(list_file, list);
        if ($isunknown(decoded[255]) || $isunknown(list[63])) begin
            $display("FAIL incomplete tables");
            $finish;
        end

        // RESET
        // rst_n starts unknown and falls at 1 ns, so the flops see a falling edge as they would at power-up.
        #1 rst_n = 1'b0;
        #2 expect_code(8'h07, "reset");
        #7 rst_n = 1'b1;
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
            expect_code(list[index % 64], "mode 1 sequence");
        end

        // MODE 2, PAST ONE WRAP
        test_mode = 2'd2;
        for (index = 0; index < 300; index = index + 1) begin
            pulse_strobe();
            expect_code(index[7:0], "mode 2 sequence");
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

        // RESET IN THE MIDDLE OF A SEQUENCE
        test_mode = 2'd1;
        for (index = 0; index < 9; index = index + 1)
            pulse_strobe();
        expect_code(list[8], "mode 1 before reset");
        #2 rst_n = 1'b0;
        #2 expect_code(8'h07, "reset during mode 1");
        #2 rst_n = 1'b1;
        for (index = 0; index < 3; index = index + 1) begin
            pulse_strobe();
            expect_code(list[index], "mode 1 after reset");
        end

        // RESET IN MODE 2
        test_mode = 2'd2;
        for (index = 0; index < 5; index = index + 1)
            pulse_strobe();
        expect_code(8'h04, "mode 2 before reset");
        #2 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        pulse_strobe();
        expect_code(8'h00, "mode 2 after reset");
        pulse_strobe();
        expect_code(8'h01, "mode 2 second strobe after reset");
        test_mode = 2'd1;

        // RESET WHILE THE STROBE IS HIGH
        #5 strobe = 1'b1;
        #2 rst_n = 1'b0;
        #2 expect_code(8'h07, "reset with strobe high");
        #2 rst_n = 1'b1;
        #2 strobe = 1'b0;
        pulse_strobe();
        expect_code(list[0], "first strobe after reset with strobe high");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
