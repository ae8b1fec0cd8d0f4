// Single-vector wrapper of ctrl for ngspice's d_cosim with Icarus Verilog.

`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [11:0] inputs,   // rst_n, strobe, test_mode[1:0], code[7:0], from bit 11 down
    output logic [7:0]  outputs   // wa[2:0], wb[2:0], sa, sb, from bit 7 down
);

    ctrl core (
        .rst_n    (inputs[11]),
        .strobe   (inputs[10]),
        .test_mode(inputs[9:8]),
        .code     (inputs[7:0]),
        .wa       (outputs[7:5]),
        .wb       (outputs[4:2]),
        .sa       (outputs[1]),
        .sb       (outputs[0])
    );

endmodule
