// Tuning code decoder

module lagrim_dec (
  input  logic b0,
  input  logic b1,
  input  logic b2,
  output logic t1,
  output logic t2,
  output logic t3,
  output logic t4,
  output logic t5,
  output logic t6,
  output logic t7
);

  // thermometer: tk high for codes k and above
  assign t1 = b2 | b1 | b0;
  assign t2 = b2 | b1;
  assign t3 = b2 | (b1 & b0);
  assign t4 = b2;
  assign t5 = b2 & (b1 | b0);
  assign t6 = b2 & b1;
  assign t7 = b2 & b1 & b0;

endmodule
