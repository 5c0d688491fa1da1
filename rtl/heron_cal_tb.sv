`timescale 1ns / 1ps

// The StrongARM's SR latch holds its last decision through the reset phase. This model drops to a
// reset level whenever the strobe is low instead, so that the SAR must read each decision while its
// strobe is still high and cannot lean on the latch.
module comparator_model #(
    parameter real DecisionNs = 10.0
) (
    input  logic       cmp_clk,
    input  logic [4:0] code,
    input  logic [4:0] target,
    input  logic       reset_level,
    output logic       cmp_out
);

  logic above;

  always @(cmp_clk or reset_level) begin
    if (cmp_clk !== 1'b1) cmp_out = reset_level;
  end

  // gm R rises with the code, so a trial code above the target reads high
  always @(posedge cmp_clk) begin
    above = code > target;
    #(DecisionNs);
    if (cmp_clk === 1'b1) cmp_out = above;
  end

endmodule

module heron_cal_tb;

  localparam real PeriodNs = 50.0;
  localparam int SearchCycles = 15;
  localparam logic [4:0] ResetCode = 5'd16;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       cmp_out;
  logic [4:0] code;
  logic       cmp_clk;
  logic       cal_on;
  logic       done;

  logic [4:0] target = '0;
  logic       reset_level = 1'b1;
  logic       checking = 1'b0;
  int         edges = 0;
  int         failures = 0;
  int         checks = 0;
  logic [31:0] searched = '0;
  realtime    code_changed = 0;
  integer     seed = 20;

  heron_cal dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .cmp_out(cmp_out),
      .code   (code),
      .cmp_clk(cmp_clk),
      .cal_on (cal_on),
      .done   (done)
  );

  comparator_model comparator (
      .cmp_clk    (cmp_clk),
      .code       (code),
      .target     (target),
      .reset_level(reset_level),
      .cmp_out    (cmp_out)
  );

  always #(PeriodNs / 2) clk = ~clk;

  // Reference count: rising edges with en high since en was last low or reset
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n || !en) edges <= 0;
    else if (edges < SearchCycles) edges <= edges + 1;
  end

  // Rising edges since en rose after which each bit is decided (bits 4 to 0), and after which the
  // strobe is high from the falling edge on
  function automatic int decisions(int n);
    return int'(n >= 4) + int'(n >= 7) + int'(n >= 10) + int'(n >= 12) + int'(n >= 14);
  endfunction

  function automatic logic [4:0] expected_code(int n, logic [4:0] goal);
    int step;
    int decided;
    if (n == 0) return ResetCode;
    step = decisions(n);
    if (step == 5) return goal;
    decided = 31 & ~((32 >> step) - 1);
    return 5'((goal & decided) | (16 >> step));
  endfunction

  function automatic logic strobe_expected(int n);
    return n == 3 || n == 6 || n == 9 || n == 11 || n == 13;
  endfunction

  task automatic check(string name, logic [4:0] actual, logic [4:0] expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      $display("FAIL at %0t: %s is %0d, expected %0d (target %0d, %0d cycles into the search)",
               $time, name, actual, expected, target, edges);
    end
  endtask

  // Scoreboard, half a cycle after each rising edge
  always @(negedge clk) begin
    if (checking) begin
      check("code", code, expected_code(edges, target));
      check("cal_on", cal_on, 5'(edges >= 1 && edges <= 13));
      check("done", done, 5'(edges >= SearchCycles));
    end
  end

  // The strobe is low in the first half of every cycle and high in the second half of a strobe cycle
  always @(posedge clk) begin
    #(PeriodNs / 4);
    if (checking) check("cmp_clk early in the cycle", cmp_clk, 5'd0);
    #(PeriodNs / 2);
    if (checking) check("cmp_clk late in the cycle", cmp_clk, 5'(strobe_expected(edges)));
  end

  // Replica powered and code settled one and a half cycles before each strobe
  always @(code) code_changed = $realtime;

  always @(posedge cmp_clk) begin
    if (checking) begin
      check("cal_on at the strobe", cal_on, 5'd1);
      check("code settled before the strobe", 5'($realtime - code_changed >= 1.5 * PeriodNs - 1.0),
            5'd1);
    end
  end

  // Stimulus moves 10 ns after a falling edge, away from both clock edges
  task automatic cycles(int n);
    repeat (n) @(negedge clk);
    #(PeriodNs / 5);
  endtask

  task automatic final_check(logic [4:0] goal);
    searched[goal] = 1'b1;
    check("final code", code, goal);
    check("done at the end", done, 5'd1);
    check("cal_on at the end", cal_on, 5'd0);
  endtask

  // The target moves only while en is low
  task automatic begin_search(logic [4:0] goal);
    target = goal;
    cycles(2);
    en = 1'b1;
  endtask

  task automatic end_search();
    cycles(SearchCycles + 2);
    final_check(target);
    en = 1'b0;
  endtask

  task automatic reset_check();
    check("code in reset", code, ResetCode);
    check("cmp_clk in reset", cmp_clk, 5'd0);
    check("cal_on in reset", cal_on, 5'd0);
    check("done in reset", done, 5'd0);
  endtask

  function automatic int count_searched();
    int count = 0;
    for (int i = 0; i < 32; i++) count += searched[i];
    return count;
  endfunction

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Power-on reset
    #1 rst_n = 1'b0;
    checking = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    // Every target, with either reset level of the comparator
    for (int level = 1; level >= 0; level--) begin
      reset_level = 1'(level);
      for (int goal = 0; goal < 32; goal++) begin
        begin_search(5'(goal));
        end_search();
      end
    end

    // en dropped a cycle or three at every point of a search, then a whole search on a new target
    for (int drop = 1; drop <= SearchCycles + 1; drop++) begin
      for (int low = 1; low <= 3; low += 2) begin
        reset_level = 1'(drop);
        begin_search(5'($random(seed)));
        cycles(drop);
        en = 1'b0;
        target = 5'($random(seed));
        cycles(low);
        en = 1'b1;
        end_search();
      end
    end

    // Reset at every point of a search, early and late in the cycle, with en held or dropped
    for (int at = 1; at <= SearchCycles + 1; at++) begin
      for (int late = 0; late <= 1; late++) begin
        for (int held = 0; held <= 1; held++) begin
          reset_level = 1'(at + late);
          begin_search(5'($random(seed)));
          cycles(at);
          #(late * PeriodNs / 2);
          rst_n = 1'b0;
          #1 reset_check();
          if (!held) en = 1'b0;
          cycles(2);
          target = 5'($random(seed));
          rst_n = 1'b1;
          if (!held) begin
            cycles(2);
            en = 1'b1;
          end
          end_search();
        end
      end
    end

    cycles(2);
    checking = 1'b0;
    if (checks == 0) begin
      failures++;
      $display("FAIL: no check ran");
    end

    $display("failures = %0d", failures);
    $display("codes_checked = %0d", count_searched());
    $finish(0);
  end

endmodule
