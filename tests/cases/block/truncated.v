// The complete case cut short inside an instance.
module rhc_case (A, Y, Z, HI, LO);
    input A;
    output Y;
    output Z;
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
