`timescale 1ns / 1ps
// Centring arithmetic: the midpoint of the earliest and latest centres, not their mean, with unequal
// centres in both orders, centres that straddle the UI boundary, and the earliest wrap the reach allows
module tb_centre;
  import rx_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5.0 clk = ~clk;

  logic                    start = 1'b0, done;
  logic [7:0][15:0]        centre;
  logic [15:0]             period, ratio_low, ratio_high, inverse_low, inverse_high;
  logic [5:0]              dqs;
  logic [39:0]             deskew;

  rx_centre u_centre (
    .clk (clk), .rst_n (rst_n), .start (start), .centre (centre), .period (period),
    .ratio_low (ratio_low), .ratio_high (ratio_high),
    .inverse_low (inverse_low), .inverse_high (inverse_high), .done (done), .dqs (dqs), .deskew (deskew)
  );

  int failures = 0;
  real value [8];

  // centres in DQS codes; expected DQS code and deskews from the same rule in real numbers
  task automatic check(input string name, input real unit_codes, input real ratio, input int want_dqs,
                       input real ratio_above = 0.0);
    real want, moved, shift, earliest, latest;
    real unwrapped [8];
    for (int b = 0; b < 8; b++) centre[b] = 16'($rtoi(value[b] * 16.0 + (value[b] >= 0 ? 0.5 : -0.5)));
    period = 16'($rtoi(unit_codes * 16.0 + 0.5));
    if (ratio_above == 0.0) ratio_above = ratio;
    ratio_low = 16'($rtoi(256.0 * ratio + 0.5));
    ratio_high = 16'($rtoi(256.0 * ratio_above + 0.5));
    inverse_low = 16'($rtoi(256.0 / ratio + 0.5));
    inverse_high = 16'($rtoi(256.0 / ratio_above + 0.5));
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) @(negedge clk);
    if (dqs != 6'(want_dqs)) begin
      failures++;
      $display("FAIL: %s: DQS code %0d, expected %0d", name, dqs, want_dqs);
    end
    // unwrapped centres, their midpoint and the whole UIs it was moved by
    earliest = 1.0e9;
    latest = -1.0e9;
    for (int b = 0; b < 8; b++) begin
      moved = value[b] - value[0];
      while (moved > unit_codes / 2) moved -= unit_codes;
      while (moved < -unit_codes / 2) moved += unit_codes;
      unwrapped[b] = value[0] + moved;
      if (unwrapped[b] < earliest) earliest = unwrapped[b];
      if (unwrapped[b] > latest) latest = unwrapped[b];
    end
    shift = $floor((want_dqs - (earliest + latest) / 2.0) / unit_codes + 0.5) * unit_codes;
    for (int b = 0; b < 8; b++) begin
      want = unwrapped[b] + shift - want_dqs;
      want = 16.0 + want / ((want < 0) ? ratio : ratio_above);
      if (deskew[5*b +: 5] > want + 0.55 || deskew[5*b +: 5] < want - 0.55) begin
        failures++;
        $display("FAIL: %s: bit %0d deskew %0d, expected %0.2f", name, b, deskew[5*b +: 5], want);
      end
    end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // one bit 100 ps early and seven 100 ps late (7.4 codes of 13.5 ps), the odd bit first and last
    for (int b = 0; b < 8; b++) value[b] = 37.4;
    value[0] = 22.6;
    check("one early, first", 46.3, 0.97, 30, 1.17);
    for (int b = 0; b < 8; b++) value[b] = 37.4;
    value[7] = 22.6;
    check("one early, last", 46.3, 1.14, 30);

    // the mirror
    for (int b = 0; b < 8; b++) value[b] = 22.6;
    value[0] = 37.4;
    check("one late, first", 46.3, 1.14, 30);
    for (int b = 0; b < 8; b++) value[b] = 22.6;
    value[7] = 37.4;
    check("one late, last", 46.3, 0.97, 30, 1.17);

    // centres on both sides of the wrap, unwrapped around bit 0 either way; the midpoint sits at code 0
    for (int b = 0; b < 8; b++) value[b] = 46.0;
    value[0] = 2.0;
    check("straddling, early bit first", 48.0, 1.14, 0);
    for (int b = 0; b < 8; b++) value[b] = 2.0;
    value[0] = 46.0;
    check("straddling, late bit first", 48.0, 1.14, 0);

    // a midpoint past the middle of the line moves one UI earlier
    for (int b = 0; b < 8; b++) value[b] = 58.0 + 0.5 * b;
    check("moved a UI", 48.0, 0.80, 12);

    // two wraps on the line: the earlier one
    for (int b = 0; b < 8; b++) value[b] = 40.0 + 0.5 * b;
    check("earlier of two wraps", 36.0, 1.0, 6);

    // the earlier wrap lies just below code 0, and the deskews reach it from code 0
    for (int b = 0; b < 8; b++) value[b] = 33.0;
    check("earlier wrap below the line", 36.0, 1.0, 0);

    // the same wrap out of reach once a bit needs more than the deskew gives
    for (int b = 0; b < 8; b++) value[b] = 22.0;
    value[3] = 36.0;
    check("earlier wrap out of reach", 40.0, 0.8, 29);

    $display("centre_failures = %0d", failures);
    $finish;
  end

endmodule
