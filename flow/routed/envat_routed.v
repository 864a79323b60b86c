module envat_routed (
    input  [3:0] a,
    output [3:0] y
);
    wire [3:0] driven;
    wire [3:0] middle;
    wire high;
    wire low;

    sky130_fd_sc_hd__buf_4 drive_0 (.A(a[0]), .X(driven[0]));
    rep_hvt_x8 first_0 (.A(driven[0]), .Y(middle[0]));
    rep_lvt_x8 second_0 (.A(middle[0]), .Y(y[0]));

    sky130_fd_sc_hd__buf_4 drive_1 (.A(a[1]), .X(driven[1]));
    rep_hvt_x8 first_1 (.A(driven[1]), .Y(middle[1]));
    rep_lvt_x8 second_1 (.A(middle[1]), .Y(y[1]));

    sky130_fd_sc_hd__buf_4 drive_2 (.A(a[2]), .X(driven[2]));
    rep_lvt_x8 first_2 (.A(driven[2]), .Y(middle[2]));
    rep_hvt_x8 second_2 (.A(middle[2]), .Y(y[2]));

    sky130_fd_sc_hd__buf_4 drive_3 (.A(a[3]), .X(driven[3]));
    rep_lvt_x8 first_3 (.A(driven[3]), .Y(middle[3]));
    rep_hvt_x8 second_3 (.A(middle[3]), .Y(y[3]));

    envat_tie tie (.HI(high), .LO(low));
    rep_hvt_x8 spare_hvt (.A(low), .Y());
    rep_lvt_x8 spare_lvt (.A(high), .Y());

    envat_fill_1 fill_1 ();
    envat_fill_2 fill_2 ();
    envat_fill_4 fill_4 ();
endmodule
