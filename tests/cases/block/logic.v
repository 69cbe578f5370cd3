// The six logic row cells, for a database written without the flow (no taps, no fill).
module rhc_case_logic (A, Y, HI, LO);
    input A;
    output Y;
    output HI;
    output LO;
    wire n1;
    wire n2;
    wire n3;

    rhc_inv_1 u1 (.A(A), .Y(n1));
    rhc_inv_4 u2 (.A(n1), .Y(n2));
    rhc_buf_1 u3 (.A(n2), .X(n3));
    rhc_buf_4 u4 (.A(n3), .X(Y));
    rhc_tiehi_1 tie_hi (.HI(HI));
    rhc_tielo_1 tie_lo (.LO(LO));
endmodule
