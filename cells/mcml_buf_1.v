module mcml_buf_1 (A, A_N, Y, Y_N, VBN, VCC, VSS);
    input A, A_N;
    output Y, Y_N;
    input VBN;
    inout VCC, VSS;

    assign Y = A;
    assign Y_N = ~A;
endmodule
