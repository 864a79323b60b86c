`timescale 1ns / 1ps
`celldefine
module rep_mix30_x8 (
    A,
    Y
`ifdef USE_POWER_PINS
    ,
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif

    not (Y, A);
endmodule
`endcelldefine
