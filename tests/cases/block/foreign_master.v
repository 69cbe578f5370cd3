// The complete case with one master from outside the library added.
module rhc_case (A, Y, Z, W, HI, LO);
    input A;
    output Y;
    output Z;
    output W;
    output HI;
    output LO;
    wire n1;
    wire n2;
    wire n3;

    rhc_tap_1 tap_left ();
    rhc_inv_1 u1 (.A(A), .Y(n1));
    rhc_inv_4 u2 (.A(n1), .Y(n2));
    rhc_buf_1 u3 (.A(n2),
        .X(n3));
    rhc_buf_4 u4 (
        .A(n3),
        .X(Y)
    );
    rhc_buf_4 u5 (.A(n3), .X(Z));
    sky130_fd_sc_hd__inv_1 u6 (.A(n3), .Y(W));
    rhc_fill_1 fill_a ();
    rhc_tiehi_1 tie_hi (.HI(HI));
    rhc_tielo_1 tie_lo (.LO(LO));
    rhc_fill_2 fill_b ();
    rhc_tap_1 tap_right ();
endmodule
