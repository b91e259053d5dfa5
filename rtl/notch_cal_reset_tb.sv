// Reset test of notch_cal
`timescale 1ns/1ps

module notch_cal_reset_tb;
  logic clk = 1'b0;
  logic rst_n;
  logic force_trim = 1'b0;
  logic [4:0] trim_in = 5'b10001;
  logic det = 1'bx;
  logic mute, dac_sign, dac_full, dac_zero, det_sel, det_az, det_cmp, cal_done;
  logic [4:0] trim;
  int unknowns = 0;
  int failures = 0;

  notch_cal dut (.*);

  always #732.421875 clk = !clk;

  task automatic count_unknowns(input string when);
    logic [12:0] outputs;
    outputs = {mute, dac_sign, dac_full, dac_zero, det_sel, det_az, det_cmp, trim, cal_done};
    for (int bit_index = 0; bit_index < 13; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknowns++;
    $display("%s: outputs %b", when, outputs);
  endtask

  task automatic expect_state(input string when, input logic muted, input logic done);
    if (!(mute === muted && cal_done === done)) begin
      failures++;
      $display("%s: mute %b cal_done %b, expected %b %b", when, mute, cal_done, muted, done);
    end
  endtask

  initial begin
    // assert reset from an unknown power-up state, with the detector input unknown
    #1 rst_n = 1'b0;
    #10 count_unknowns("in reset");
    expect_state("in reset", 1'b1, 1'b0);
    if (!(det_az === 1'b0 && dac_zero === 1'b1)) failures++;

    // release and let a few cycles pass
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    det = 1'b0;
    repeat (4) @(posedge clk);
    #1 count_unknowns("after release");
    expect_state("calibrating", 1'b1, 1'b0);

    // force mode applies TRIM_IN at once, unmutes at the next edge and reports done after the flush
    force_trim = 1'b1;
    #1 count_unknowns("forced");
    if (trim !== trim_in) failures++;
    repeat (2) @(posedge clk);
    #1 expect_state("forced, flushing", 1'b0, 1'b0);
    repeat (16) @(posedge clk);
    #1 count_unknowns("forced, settled");
    expect_state("forced, settled", 1'b0, 1'b1);
    if (!(trim === trim_in && dac_zero === 1'b1 && det_az === 1'b0)) failures++;

    // dropping FORCE restarts the calibration, muted
    force_trim = 1'b0;
    repeat (2) @(posedge clk);
    #1 count_unknowns("restarted");
    expect_state("restarted", 1'b1, 1'b0);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_failures = %0d", failures);
    $finish;
  end
endmodule
