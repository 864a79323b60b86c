module envat_routed (
    input  [3:0] a,
    output [3:0] y
);
    wire [3:0] driven;
    wire [3:0] middle;

    sky130_fd_sc_hd__buf_4 drive_0 (.A(a[0]), .X(driven[0]));
    rep_hvt_x8 first_0 (.A(driven[0]), .Y(middle[0]));
    rep_nolef_x8 second_0 (.A(middle[0]), .Y(y[0]));
endmodule
