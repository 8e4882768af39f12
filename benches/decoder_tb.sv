// Decoder testbench

module decoder_tb;

  localparam logic [2:0] RESET_CODE = 3'd0;

  logic b0, b1, b2;
  logic [7:1] t;
  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;

  lagrim_dec dut (
    .b0(b0), .b1(b1), .b2(b2),
    .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7])
  );

  // reference model, independent of the RTL's product terms
  function automatic logic [7:1] model(input logic [2:0] code);
    logic [7:1] line;
    for (int k = 1; k <= 7; k++)
      line[k] = (code >= k);
    return line;
  endfunction

  task automatic apply(input logic [2:0] code);
    {b2, b1, b0} = code;
    #1;
  endtask

  task automatic check(input logic [2:0] code, input string step);
    logic [7:1] expected;
    expected = model(code);
    checks++;
    if (t !== expected) begin
      failures++;
      $display("decoder_tb: FAIL %s, code %0d: t[7:1] %b, expected %b", step, code, t, expected);
    end
  endtask

  initial begin
    // reset: every input unknown, then the reset code
    // Code 0 switches no bank branch in, the state from which the oscillator is enabled.
    {b2, b1, b0} = 3'bxxx;
    #1;
    apply(RESET_CODE);
    // Icarus 13 gives $isunknown(t[k]) = 1 for a known bit under a variable index, so each
    // output is compared with both levels instead.
    for (int k = 1; k <= 7; k++)
      if (t[k] !== 1'b0 && t[k] !== 1'b1) begin
        unknown_outputs++;
        $display("decoder_tb: FAIL reset, t%0d is %b", k, t[k]);
      end
    check(RESET_CODE, "reset");
    $display("decoder_tb: reset to code %0d, %0d unknown outputs", RESET_CODE, unknown_outputs);

    // every code
    for (int code = 0; code < 8; code++) begin
      apply(code[2:0]);
      check(code[2:0], "code");
    end
    $display("decoder_tb: every code applied");

    // every single-bit change between codes
    for (int from = 0; from < 8; from++)
      for (int bit_index = 0; bit_index < 3; bit_index++) begin
        logic [2:0] to;
        to = from[2:0] ^ (3'b001 << bit_index);
        apply(from[2:0]);
        apply(to);
        check(to, $sformatf("step from code %0d", from));
      end
    $display("decoder_tb: every single-bit step applied");

    $display("decoder_tb: %0d checks, %0d failures", checks, failures);
    $display("decoder_tb figures: failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
