// Sequencer testbench
`timescale 1ns/1ps

module sequencer_tb;

  logic        clk = 1'b0;
  logic        clk_d = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [15:0] windows = 16'd0;
  logic [5:0]  code_first = 6'd0;
  logic [5:0]  code_last = 6'd0;
  logic [3:0]  cnt = 4'd0;
  logic        cke;
  logic        arm;
  logic        run;
  logic [5:0]  code;
  logic [19:0] count;
  logic        count_valid;
  logic        busy;

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .clk_d(clk_d), .cnt(cnt), .windows(windows),
    .code_first(code_first), .code_last(code_last), .start(start),
    .cke(cke), .arm(arm), .run(run), .code(code), .count(count),
    .count_valid(count_valid), .busy(busy)
  );

  // Clock and its delayed, gated copy
  real clk_half = 1.0;
  real clk_d_delay = 0.7;

  always #(clk_half) clk = ~clk;
  always @(clk or cke) clk_d <= #(clk_d_delay) (clk & cke);

  // Ring model
  real ring_rate = 0.8;
  real ring_phase = 0.0;
  int  clear_toggles = 0;

  // Counter model: bit 0 follows the ring, each higher bit toggles when the one below falls
  real ripple_first = 0.3;
  real ripple_stage = 0.1;
  int  late_every = 0;
  real late_first = 1.55;
  bit  presetting = 1'b0;
  int  toggle_index = 0;

  task automatic toggle_bit0(input real delay);
    #(delay) cnt[0] = ~cnt[0];
  endtask

  always @(negedge cnt[0]) if (!presetting) cnt[1] <= #(ripple_stage) ~cnt[1];
  always @(negedge cnt[1]) if (!presetting) cnt[2] <= #(ripple_stage) ~cnt[2];
  always @(negedge cnt[2]) if (!presetting) cnt[3] <= #(ripple_stage) ~cnt[3];

  task automatic preset_counter(input logic [3:0] value);
    presetting = 1'b1;
    cnt = value;
    #0.001 presetting = 1'b0;
  endtask

  // Windows and true toggles
  int windows_clear = 0;
  int windows_counted = 0;
  int toggles_counted = 0;

  always @(posedge clk_d) if (arm === 1'b1) begin
    if (run !== 1'b1) begin
      windows_clear++;
      ring_phase = 0.0;
      if (clear_toggles > 0) begin
        clear_toggles--;
        fork toggle_bit0(ripple_first); join_none
      end
    end else begin
      windows_counted++;
      ring_phase += ring_rate;
      if (ring_phase >= 1.0) begin
        ring_phase -= 1.0;
        toggles_counted++;
        toggle_index++;
        if (late_every != 0 && toggle_index % late_every == 0)
          fork toggle_bit0(late_first + 0.1 * (toggle_index % 4)); join_none
        else
          fork toggle_bit0(ripple_first); join_none
      end
    end
  end

  // Results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("  FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  // Record every reported count and the code beside it
  int          reports = 0;
  logic [19:0] reported_count [$];
  logic [5:0]  reported_code [$];
  int          expected_count [$];

  always @(posedge clk) if (count_valid === 1'b1) begin
    reports++;
    reported_count.push_back(count);
    reported_code.push_back(code);
    expected_count.push_back(toggles_counted);
    toggles_counted = 0;
  end

  // Watch ARM against CLKD, CKE against clk, and code against CKE
  realtime arm_changed = -100.0;
  int      arm_too_close = 0;
  int      cke_while_high = 0;
  int      code_while_enabled = 0;

  always @(arm) arm_changed = $realtime;
  always @(posedge clk_d) if ($realtime - arm_changed < 0.4) arm_too_close++;
  always @(cke) if (clk !== 1'b0 && $realtime > 0) cke_while_high++;
  always @(code) if (cke !== 1'b0 && $realtime > 0) code_while_enabled++;

  // Count X or Z bits on the outputs
  function automatic int unknown_bits();
    logic [30:0] outputs;
    int          total;
    outputs = {cke, arm, run, code, count, count_valid, busy};
    total = 0;
    for (int index = 0; index < 31; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) total++;
    return total;
  endfunction

  function automatic bit outputs_at_reset();
    return cke === 1'b0 && arm === 1'b0 && run === 1'b0 && code === 6'd0
        && count === 20'd0 && count_valid === 1'b0 && busy === 1'b0;
  endfunction

  task automatic apply_reset();
    @(negedge clk) rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  task automatic clear_records();
    reported_count.delete();
    reported_code.delete();
    expected_count.delete();
    reports = 0;
    windows_clear = 0;
    windows_counted = 0;
    toggles_counted = 0;
    arm_too_close = 0;
    cke_while_high = 0;
    code_while_enabled = 0;
  endtask

  // Start a scan and wait for busy to fall
  task automatic run_scan(input int n, input int first, input int last, input int bursts);
    realtime began;
    windows = 16'(n);
    code_first = 6'(first);
    code_last = 6'(last);
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    check(busy === 1'b1, "busy did not rise after start");
    began = $realtime;
    while (busy === 1'b1 && $realtime - began < bursts * (n + 40) * 4.0 * clk_half)
      @(negedge clk);
    check(busy === 1'b0, "scan did not end");
  endtask

  // Check the reports of a finished scan
  task automatic check_scan(input string name, input int n, input int first, input int bursts);
    string line;
    check(reports == bursts, $sformatf("%s: %0d reports, expected %0d", name, reports, bursts));
    for (int index = 0; index < reports; index++) begin
      check(reported_count[index] == 20'(expected_count[index]),
            $sformatf("%s: burst %0d count %0d, expected %0d", name, index,
                      reported_count[index], expected_count[index]));
      check(reported_code[index] == 6'(first + index),
            $sformatf("%s: burst %0d code %0d, expected %0d", name, index,
                      reported_code[index], 6'(first + index)));
    end
    check(windows_counted == bursts * n,
          $sformatf("%s: %0d counted windows, expected %0d", name, windows_counted, bursts * n));
    check(windows_clear == bursts * 4,
          $sformatf("%s: %0d clearing windows, expected %0d", name, windows_clear, bursts * 4));
    check(arm_too_close == 0, $sformatf("%s: ARM moved within 0.4 ns before CLKD rose", name));
    check(cke_while_high == 0, $sformatf("%s: CKE moved while clk was high", name));
    check(code_while_enabled == 0, $sformatf("%s: code moved while CKE was high", name));
    line = $sformatf("  %s: counts", name);
    for (int index = 0; index < reports; index++)
      line = {line, $sformatf(" %0d/%0d", reported_count[index], expected_count[index])};
    $display("%s", line);
  endtask

  int unknown_after_reset;

  initial begin
    $display("Sequencer testbench");

    // Reset with CLKD stopped
    #1.3 rst_n = 1'b0;
    #0.5;
    unknown_after_reset = unknown_bits();
    check(unknown_after_reset == 0, "outputs unknown during reset");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    unknown_after_reset += unknown_bits();
    check(outputs_at_reset(), "outputs not at reset values after reset");
    $display("reset_unknown_bits = %0d", unknown_after_reset);

    // Sweep the counter's power-up value
    $display("Power-up value sweep, 20 windows");
    for (int value = 0; value < 16; value++) begin
      apply_reset();
      preset_counter(4'(value));
      clear_records();
      ring_rate = 0.55 + 0.027 * value;
      ring_phase = 0.0;
      clear_toggles = value % 2;
      run_scan(20, 5, 5, 1);
      check_scan($sformatf("start at %0d", value), 20, 5, 1);
    end

    // Late ripple read at the capture edge
    $display("Late ripple, 32 windows");
    apply_reset();
    preset_counter(4'd6);
    clear_records();
    ring_rate = 0.95;
    ripple_stage = 0.2;
    late_every = 1;
    late_first = 1.55;
    run_scan(32, 9, 9, 1);
    check_scan("every ripple late", 32, 9, 1);
    late_every = 3;
    late_first = 1.65;
    clear_records();
    run_scan(32, 9, 9, 1);
    check_scan("every third ripple late", 32, 9, 1);
    late_every = 0;
    ripple_stage = 0.1;

    // Scan four codes and disturb the counter between bursts
    $display("Code scan with the counter disturbed between bursts");
    apply_reset();
    clear_records();
    ring_rate = 0.7;
    fork
      run_scan(8, 62, 1, 4);
      repeat (3) begin
        @(negedge cke);
        #3 preset_counter(4'($urandom_range(15)));
      end
    join
    check_scan("codes 62 to 1", 8, 62, 4);

    // Reset in the middle of a burst
    $display("Reset in the middle of a burst");
    apply_reset();
    clear_records();
    ring_rate = 0.9;
    windows = 16'd40;
    code_first = 6'd17;
    code_last = 6'd17;
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    wait (windows_counted == 15);
    #0.37 rst_n = 1'b0;
    #0.2;
    check(unknown_bits() == 0, "outputs unknown after reset in a burst");
    check(outputs_at_reset(), "outputs not at reset values after reset in a burst");
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(outputs_at_reset(), "outputs moved after reset was released");
    clear_records();
    run_scan(16, 17, 17, 1);
    check_scan("burst after reset", 16, 17, 1);

    // Other CLKD delays, a 100 MHz clock and short bursts
    $display("Clock variants and short bursts");
    clk_d_delay = 0.2;
    apply_reset();
    clear_records();
    run_scan(16, 3, 3, 1);
    check_scan("CLKD 0.2 ns after clk", 16, 3, 1);
    clk_d_delay = 1.0;
    clear_records();
    run_scan(16, 3, 3, 1);
    check_scan("CLKD inverted", 16, 3, 1);
    clk_d_delay = 1.8;
    clear_records();
    run_scan(16, 3, 3, 1);
    check_scan("CLKD 1.8 ns after clk", 16, 3, 1);
    clk_d_delay = 0.7;
    clk_half = 5.0;
    apply_reset();
    clear_records();
    run_scan(12, 40, 41, 2);
    check_scan("100 MHz clock", 12, 40, 2);
    clk_half = 1.0;
    apply_reset();
    clear_records();
    ring_rate = 1.0;
    run_scan(1, 7, 7, 1);
    check_scan("one window", 1, 7, 1);
    clear_records();
    run_scan(0, 7, 7, 1);
    check_scan("no windows", 0, 7, 1);

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    // +report: the sign-off bench reads the counts above and judges them itself
    if (failed != 0 && !$test$plusargs("report")) $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
