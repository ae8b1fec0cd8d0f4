// Every code loaded through ctrl in normal mode, with the model's wanted and image terms printed.

`timescale 1ns / 1ps

module element_states;

    localparam real AMPLITUDE = 1.0e-3;  // small signal, so G(A) is its small-signal value

    logic       rst_n = 1'b0;
    logic       strobe = 1'b0;
    logic [1:0] test_mode = 2'd0;
    logic [7:0] code = 8'h00;
    logic [2:0] wa, wb;
    logic       sa, sb;
    real        rf_phase = 0.0;
    real        out_i, out_q, i0, q0, i90, q90;
    integer     index;

    ctrl control (.*);
    element_model dut (.wa(wa), .wb(wb), .sa(sa), .sb(sb), .rf_amplitude(AMPLITUDE), .rf_phase(rf_phase),
                       .out_i(out_i), .out_q(out_q));

    // output(theta) = W exp(j theta) + B exp(-j theta), so two phases a quarter turn apart give both
    initial begin
        #1 rst_n = 1'b1;
        for (index = 0; index < 256; index = index + 1) begin
            code = index[7:0];
            #1 strobe = 1'b1;
            #1 strobe = 1'b0;
            rf_phase = 0.0;
            #1 i0 = out_i;
            q0 = out_q;
            rf_phase = 90.0;
            #1 i90 = out_i;
            q90 = out_q;
            $display("state %0d %.12e %.12e %.12e %.12e", index,
                     0.5 * (i0 + q90) / AMPLITUDE, 0.5 * (q0 - i90) / AMPLITUDE,
                     0.5 * (i0 - q90) / AMPLITUDE, 0.5 * (q0 + i90) / AMPLITUDE);
        end
        $finish;
    end

endmodule
