module envat_routed (
    input  [5:0] a,
    output [5:0] y
);
    wire [5:0] driven;
    wire [5:0] middle;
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

    sky130_fd_sc_hd__buf_4 drive_4 (.A(a[4]), .X(driven[4]));
    rep_svtdn_x8 first_4 (.A(driven[4]), .Y(middle[4]));
    rep_svtup_x8 second_4 (.A(middle[4]), .Y(y[4]));

    sky130_fd_sc_hd__buf_4 drive_5 (.A(a[5]), .X(driven[5]));
    rep_mix30_x8 first_5 (.A(driven[5]), .Y(middle[5]));
    rep_mix30_x8 second_5 (.A(middle[5]), .Y(y[5]));

    envat_tie tie (.HI(high), .LO(low));
    rep_hvt_x8 spare_hvt (.A(low), .Y());
    rep_lvt_x8 spare_lvt (.A(high), .Y());

    envat_fill_1 fill_1 ();
    envat_fill_2 fill_2 ();
    envat_fill_4 fill_4 ();
endmodule
