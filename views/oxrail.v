// oxrail: functional models of the oxrail cells, written by char/write_verilog.tcl from
// oxrail__tt_025C_1v80.lib. Specify delays (ns): cell_rise / cell_fall of the tt tables at input slew
// 0.05 ns and load 0.005 pF (a table grid point). Power ports under USE_POWER_PINS.
`timescale 1ns/1ps

`celldefine
module oxrail__cinv_1 (
`ifdef USE_POWER_PINS
    PC1, NC1, PC2, NC2, VDD, VSS,
`endif
    Y, A, C
);
`ifdef USE_POWER_PINS
    inout PC1;
    inout NC1;
    inout PC2;
    inout NC2;
    inout VDD;
    inout VSS;
`endif
    output Y;
    input A;
    input C;

    assign Y = A^C;

    specify
        if (C == 1'b0) (A => Y) = (0.195, 0.177);
        if (C == 1'b1) (A => Y) = (0.168, 0.093);
        if (A == 1'b0) (C => Y) = (0.130, 0.140);
        if (A == 1'b1) (C => Y) = (0.151, 0.073);
    endspecify
endmodule
`endcelldefine

`celldefine
module oxrail__inv_1 (
`ifdef USE_POWER_PINS
    PC, NC, VDD, VSS,
`endif
    Y, A
);
`ifdef USE_POWER_PINS
    inout PC;
    inout NC;
    inout VDD;
    inout VSS;
`endif
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A => Y) = (0.086, 0.048);
    endspecify
endmodule
`endcelldefine

`celldefine
module oxrail__mux2_1 (
`ifdef USE_POWER_PINS
    PC, NC, VDD, VSS,
`endif
    Y, A0, A1, S, S_N
);
`ifdef USE_POWER_PINS
    inout PC;
    inout NC;
    inout VDD;
    inout VSS;
`endif
    output Y;
    input A0;
    input A1;
    input S;
    input S_N;

    assign Y = (S ^ S_N) ? ((S&A1) | (~S&A0)) : 1'bx;

    specify
        if (A1 == 1'b0 && S == 1'b0 && S_N == 1'b1) (A0 => Y) = (0.043, 0.040);
        if (A1 == 1'b1 && S == 1'b0 && S_N == 1'b1) (A0 => Y) = (0.043, 0.040);
        if (A0 == 1'b0 && S == 1'b1 && S_N == 1'b0) (A1 => Y) = (0.043, 0.040);
        if (A0 == 1'b1 && S == 1'b1 && S_N == 1'b0) (A1 => Y) = (0.043, 0.040);
        if (A0 == 1'b0 && A1 == 1'b1) (S => Y) = (0.060, 0.047);
        if (A0 == 1'b1 && A1 == 1'b0) (S => Y) = (0.060, 0.046);
        if (A0 == 1'b0 && A1 == 1'b1) (S_N => Y) = (0.060, 0.047);
        if (A0 == 1'b1 && A1 == 1'b0) (S_N => Y) = (0.060, 0.046);
    endspecify
endmodule
`endcelldefine

`celldefine
module oxrail__nand2_1 (
`ifdef USE_POWER_PINS
    PC, NC, VDD, VSS,
`endif
    Y, A, B
);
`ifdef USE_POWER_PINS
    inout PC;
    inout NC;
    inout VDD;
    inout VSS;
`endif
    output Y;
    input A;
    input B;

    assign Y = ~(A&B);

    specify
        (A => Y) = (0.083, 0.060);
        (B => Y) = (0.093, 0.064);
    endspecify
endmodule
`endcelldefine

`celldefine
module oxrail__nor2_1 (
`ifdef USE_POWER_PINS
    PC, NC, VDD, VSS,
`endif
    Y, A, B
);
`ifdef USE_POWER_PINS
    inout PC;
    inout NC;
    inout VDD;
    inout VSS;
`endif
    output Y;
    input A;
    input B;

    assign Y = ~(A|B);

    specify
        (A => Y) = (0.155, 0.049);
        (B => Y) = (0.125, 0.044);
    endspecify
endmodule
`endcelldefine

`celldefine
module oxrail__tap_1 (
`ifdef USE_POWER_PINS
    PC, NC, VDD, VSS
`endif
);
`ifdef USE_POWER_PINS
    inout PC;
    inout NC;
    inout VDD;
    inout VSS;
`endif
endmodule
`endcelldefine
