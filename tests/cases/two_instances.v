/* A known two-instance netlist in the form that Yosys writes, for
   tests/adder4.test: a maj3_1 votes and an isolo_1 clamps */
module pair(A, B, C, SLEEP_B, X, VPWR, VGND);
  input [2:0] A;
  wire [2:0] A;
  input B;
  wire B;
  input C;
  wire C;
  input SLEEP_B;
  wire SLEEP_B;
  output X;
  wire X;
  inout VPWR;
  wire VPWR;
  inout VGND;
  wire VGND;
  wire m;
  maj3_1 voter (
    .A(A[2]),
    .B(B),
    .C(C),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .X(m)
  );
  isolo_1 clamp (
    .A(m),
    .SLEEP_B(SLEEP_B),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .X(X)
  );
endmodule
