// Self-checking testbench of trim_sar around a real-number model of the trim path
`timescale 1ns / 1ps

module trim_logic;

  localparam real CLOCK_NS = 1000.0;
  localparam real COMPARE_NS = 150.0;
  localparam int TRIM_CLOCKS = 150;
  localparam logic [4:0] ZERO_CODE = 5'd16;

  // The buffer gets four clocks from a code change to the mux opening, and the mux is open for a
  // clock before the strobe.
  localparam real SETTLE_NS = 4000.0;
  localparam real OPEN_NS = 1000.0;

  // The comparator's noise (mV rms) and the DAC's unit mismatch are assumed values, because the
  // transistor benches run without noise and report no unit mismatch.
  localparam real NOISE_MV = 0.3;
  localparam real UNIT_SIGMA = 0.03;

  // ports
  logic       clk, rst_n, start, cmp;
  logic [4:0] code_i, code_q;
  logic       done, selq, swap, sample, strobe;

  trim_sar dut (
    .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
    .code_i(code_i), .code_q(code_q), .done(done),
    .selq(selq), .swap(swap), .sample(sample), .strobe(strobe)
  );

  // tallies
  int failures = 0;
  int unknown_outputs = 0;
  int exact_trials = 0;
  int rounded_codes = 0;
  int railed_codes = 0;
  int start_cases = 0;
  int noise_moved_codes = 0;
  int exact_count = 1000;
  int yield_count = 400;

  task automatic miss(input string what);
    failures++;
    if (failures <= 30) $display("miss: %s (at %0.0f ns)", what, $realtime);
  endtask

  // clock, stopped while idle where a case asks
  logic clock_on = 1'b0;
  initial clk = 1'bx;
  always #(CLOCK_NS / 2) if (clock_on) clk = ~clk;

  task automatic stop_clock();
    @(negedge clk) clock_on = 1'b0;
  endtask

  // trim path model, in mV against VREF
  real offset_mv [0:1];
  real weight_lsb [0:9];
  real lsb_mv = 1.0;
  real comparator_mv = 0.0;
  real noise_mv = 0.0;
  integer model_seed = 11;
  integer noise_seed = 23;

  function real model_normal();
    return $dist_normal(model_seed, 0, 1000000) / 1.0e6;
  endfunction

  function real model_uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(model_seed, 0, 1000000) / 1.0e6;
  endfunction

  function real noise_normal();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // every unit cell of both DACs draws its own mismatch
  task automatic draw_dacs(input real unit_sigma);
    real weight;
    for (int bit_number = 0; bit_number < 10; bit_number++) begin
      weight = 0.0;
      for (int unit = 0; unit < (1 << (bit_number % 5)); unit++)
        weight = weight + 1.0 + unit_sigma * model_normal();
      weight_lsb[bit_number] = weight;
    end
  endtask

  // offset binary, code 16 is zero
  function automatic real output_mv(input int channel, input logic [4:0] code);
    real units;
    units = 0.0;
    for (int bit_number = 0; bit_number < 5; bit_number++)
      if (code[bit_number]) units = units + weight_lsb[5 * channel + bit_number];
    return offset_mv[channel] + lsb_mv * (units - 16.0);
  endfunction

  // reads 1 when its plus input, with its offset, lies above its minus input
  function automatic logic compare(input real plus_mv, input real minus_mv, input real noise);
    return plus_mv - minus_mv + comparator_mv + noise > 0.0;
  endfunction

  // reference: floor searches from the model, rounded half up
  function automatic logic [4:0] search(input int channel, input logic swapped);
    logic [4:0] code, trial;
    logic high, below;
    code = '0;
    for (int bit_number = 4; bit_number >= 0; bit_number--) begin
      trial = code | (5'd1 << bit_number);
      high = swapped ? compare(0.0, output_mv(channel, trial), 0.0)
                     : compare(output_mv(channel, trial), 0.0, 0.0);
      below = swapped ? high : !high;
      if (below) code = trial;
    end
    return code;
  endfunction

  function automatic logic [4:0] reference(input int channel);
    int sum;
    sum = search(channel, 1'b0) + search(channel, 1'b1);
    return (sum + 1) / 2;
  endfunction

  // trim mux and comparator
  logic armed = 1'b0;
  real held_mv;
  real open_ns = 0.0;
  real code_change_ns [0:1];
  logic sampled_selq, sampled_swap;
  int strobes = 0;

  initial begin
    code_change_ns[0] = 0.0;
    code_change_ns[1] = 0.0;
  end
  always @(code_i) code_change_ns[0] = $realtime;
  always @(code_q) code_change_ns[1] = $realtime;

  always @(posedge sample) if (armed) begin
    sampled_selq = selq;
    sampled_swap = swap;
  end

  always @(negedge sample) if (armed) begin
    if (selq !== sampled_selq) miss("selq moved while the mux sampled");
    if ($realtime - code_change_ns[selq] < SETTLE_NS - 1.0)
      miss($sformatf("mux opened %0.0f ns after a code change", $realtime - code_change_ns[selq]));
    held_mv = output_mv(selq, selq ? code_q : code_i);
    open_ns = $realtime;
  end

  always @(posedge strobe) if (armed) begin
    logic decision;
    real noise;
    int pass;

    pass = strobes / 5;
    strobes++;
    if (sample !== 1'b0 || $realtime - open_ns < OPEN_NS - 1.0) miss("strobe too soon after the mux opened");
    if (selq !== sampled_selq || swap !== sampled_swap) miss("selq or swap moved before the strobe");
    if (strobes <= 20 && (selq !== pass[1] || swap !== pass[0]))
      miss($sformatf("decision %0d with selq %b swap %b", strobes, selq, swap));

    noise = noise_mv * noise_normal();
    decision = swap ? compare(0.0, held_mv, noise) : compare(held_mv, 0.0, noise);
    #(COMPARE_NS) cmp = decision;
  end

  // unknown outputs, counted from the first reset on
  logic watching = 1'b0;

  function automatic int unknown_bits();
    logic [14:0] outputs;
    int count;
    outputs = {code_i, code_q, done, selq, swap, sample, strobe};
    count = 0;
    for (int bit_number = 0; bit_number < 15; bit_number++)
      if (outputs[bit_number] === 1'bx || outputs[bit_number] === 1'bz) count++;
    return count;
  endfunction

  always @(negedge clk) if (watching) unknown_outputs += unknown_bits();

  task automatic check_reset_state(input string name);
    unknown_outputs += unknown_bits();
    if (code_i !== ZERO_CODE || code_q !== ZERO_CODE)
      miss($sformatf("%s: codes %0d and %0d, not 16", name, code_i, code_q));
    if (done !== 1'b0 || sample !== 1'b0 || strobe !== 1'b0)
      miss($sformatf("%s: done %b sample %b strobe %b", name, done, sample, strobe));
  endtask

  // reset pulse with the clock running, released 0.2 clock after a rising edge
  task automatic reset_pulse();
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    @(posedge clk) #(CLOCK_NS / 5) rst_n = 1'b1;
  endtask

  // one trim from idle; TRIM_START must already have been low for three clocks
  task automatic run_trim(input string name, output logic finished);
    strobes = 0;
    @(negedge clk) start = 1'b1;
    await_trim(name, finished);
  endtask

  // TRIM_DONE low once the strobes have begun, then high again, after exactly 20 strobes
  task automatic await_trim(input string name, output logic finished);
    logic busy;
    finished = 1'b0;
    busy = 1'b0;
    for (int clocks = 0; clocks < TRIM_CLOCKS && !finished; clocks++) begin
      @(negedge clk);
      if (done === 1'b0 && strobes > 0) busy = 1'b1;
      else if (busy && done === 1'b1) finished = 1'b1;
    end
    if (!finished) miss({name, ": no TRIM_DONE"});
    if (strobes != 20) miss($sformatf("%s: %0d strobes, 20 expected", name, strobes));
  endtask

  // codes and TRIM_DONE hold while idle, also with the clock stopped
  task automatic hold_after_trim(input string name, input logic pause_clock);
    logic [4:0] held_i, held_q;
    held_i = code_i;
    held_q = code_q;
    start = 1'b0;
    repeat (4) begin
      @(negedge clk);
      if (code_i !== held_i || code_q !== held_q || done !== 1'b1)
        miss({name, ": codes or TRIM_DONE moved while idle"});
    end
    if (pause_clock) begin
      stop_clock();
      #(20 * CLOCK_NS);
      if (code_i !== held_i || code_q !== held_q || done !== 1'b1)
        miss({name, ": codes or TRIM_DONE moved with the clock stopped"});
      clock_on = 1'b1;
      repeat (3) @(negedge clk);
    end
  endtask

  task automatic check_codes(input string name, input logic [4:0] want_i, input logic [4:0] want_q);
    if (code_i !== want_i) miss($sformatf("%s: code_i %0d, reference %0d", name, code_i, want_i));
    if (code_q !== want_q) miss($sformatf("%s: code_q %0d, reference %0d", name, code_q, want_q));
  endtask

  // a trim whose codes must equal the reference, comparator noise off
  task automatic exact_trim(input string name, input logic pause_clock);
    logic [4:0] want_i, want_q;
    logic finished;
    int sum;
    noise_mv = 0.0;
    want_i = reference(0);
    want_q = reference(1);
    // codes that the half-up rounding decides, and codes railed in both searches
    for (int channel = 0; channel < 2; channel++) begin
      sum = search(channel, 1'b0) + search(channel, 1'b1);
      if (sum % 2) rounded_codes++;
      if (sum == 0 || sum == 62) railed_codes++;
    end
    run_trim(name, finished);
    check_codes(name, want_i, want_q);
    exact_trials++;
    hold_after_trim(name, pause_clock);
  endtask

  // no trim may start within TRIM_CLOCKS clocks
  task automatic expect_no_trim(input string name);
    strobes = 0;
    repeat (TRIM_CLOCKS) begin
      @(negedge clk);
      if (done !== 1'b0) miss({name, ": TRIM_DONE rose"});
    end
    if (strobes != 0) miss($sformatf("%s: %0d strobes, none expected", name, strobes));
    if (code_i !== ZERO_CODE || code_q !== ZERO_CODE) miss({name, ": codes left 16"});
    start = 1'b0;
    repeat (4) @(negedge clk);
    start_cases++;
  endtask

  // a trim from a start raised in the given clock after reset
  task automatic expect_trim(input string name);
    logic [4:0] want_i, want_q;
    logic finished;
    want_i = reference(0);
    want_q = reference(1);
    await_trim(name, finished);
    check_codes(name, want_i, want_q);
    hold_after_trim(name, 1'b0);
    start_cases++;
  endtask

  task automatic start_in_clock(input int clock_number);
    strobes = 0;
    repeat (clock_number - 1) @(posedge clk);
    @(negedge clk) start = 1'b1;
  endtask

  task automatic set_model(input real offset_i, input real offset_q, input real comparator);
    offset_mv[0] = offset_i;
    offset_mv[1] = offset_q;
    comparator_mv = comparator;
  endtask

  // Share of noisy trims that leave both outputs within 2 mV. Each offset is a mean, a part common
  // to I and Q and a part of its own channel (mV).
  task automatic noisy_trials(input real mean_mv, input real common_mv, input real channel_mv,
                              output real share);
    logic [4:0] clean_i, clean_q;
    logic finished;
    real common;
    int passed;
    passed = 0;
    for (int trial = 0; trial < yield_count; trial++) begin
      draw_dacs(UNIT_SIGMA);
      common = mean_mv + common_mv * model_normal();
      offset_mv[0] = common + channel_mv * model_normal();
      offset_mv[1] = common + channel_mv * model_normal();
      comparator_mv = 1.5 * model_normal();
      clean_i = reference(0);
      clean_q = reference(1);

      noise_mv = NOISE_MV;
      run_trim($sformatf("noisy trial %0d", trial), finished);
      noise_mv = 0.0;

      if (code_i !== clean_i) noise_moved_codes++;
      if (code_q !== clean_q) noise_moved_codes++;
      if (finished && near_vref(output_mv(0, code_i), 2.0) && near_vref(output_mv(1, code_q), 2.0)) passed++;
      hold_after_trim($sformatf("noisy trial %0d", trial), 1'b0);
    end
    share = yield_count > 0 ? 1.0 * passed / yield_count : 0.0;
  endtask

  function automatic logic near_vref(input real value, input real bound);
    return value <= bound && value >= -bound;
  endfunction

  // worked by hand for an ideal DAC of 1 mV steps: offset I, offset Q, comparator offset (mV),
  // then the held codes of I and Q
  localparam int HAND_CASES = 6;
  real hand_mv [0:3 * HAND_CASES - 1] = '{
    40.0, -40.0, 0.0,
    16.3, -15.3, 0.0,
    0.4, -0.4, 3.0,
    0.6, 2.7, -4.5,
    17.2, -16.1, 2.5,
    2.3, -7.6, 1.2
  };
  int hand_codes [0:2 * HAND_CASES - 1] = '{
    0, 31,
    0, 31,
    15, 16,
    15, 13,
    1, 30,
    13, 23
  };

  initial begin
    real budget_yield, drawn_yield;

    void'($value$plusargs("exact_trials=%d", exact_count));
    void'($value$plusargs("yield_trials=%d", yield_count));

    // power-up reset with every input unknown, then the clock and TRIM_START known, CMP still unknown
    rst_n = 1'bx;
    start = 1'bx;
    cmp = 1'bx;
    #(3 * CLOCK_NS) rst_n = 1'b0;
    #(CLOCK_NS / 10);
    check_reset_state("reset with unknown inputs");
    watching = 1'b1;
    #(CLOCK_NS) clk = 1'b0;
    clock_on = 1'b1;
    repeat (3) @(negedge clk) check_reset_state("reset with the clock running");
    start = 1'b0;
    @(posedge clk) #(CLOCK_NS / 5) rst_n = 1'b1;
    repeat (8) @(negedge clk) check_reset_state("after reset");
    stop_clock();
    #(10 * CLOCK_NS) check_reset_state("after reset, clock stopped");
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    armed = 1'b1;
    lsb_mv = 1.0;
    draw_dacs(0.0);

    // start cases of design review R33; clock N after reset lies between rising edges N-1 and N
    set_model(3.4, -2.2, 1.1);
    start = 1'b1;
    reset_pulse();
    expect_no_trim("TRIM_START high through reset");

    reset_pulse();
    start_in_clock(1);
    expect_no_trim("TRIM_START raised in clock 1 after reset");

    reset_pulse();
    start_in_clock(2);
    expect_trim("TRIM_START raised in clock 2 after reset");

    reset_pulse();
    start_in_clock(3);
    expect_trim("TRIM_START raised in clock 3 after reset");

    stop_clock();
    rst_n = 1'b0;
    #(2 * CLOCK_NS) rst_n = 1'b1;
    #(2 * CLOCK_NS) start = 1'b1;
    strobes = 0;
    #(2 * CLOCK_NS) clock_on = 1'b1;
    expect_no_trim("TRIM_START raised before a stopped clock ran after reset");

    reset_pulse();
    repeat (4) @(negedge clk);
    stop_clock();
    #(3 * CLOCK_NS) start = 1'b1;
    strobes = 0;
    #(2 * CLOCK_NS) clock_on = 1'b1;
    expect_trim("TRIM_START raised while the clock was stopped when idle");

    // reference and logic against the hand-worked cases, at and beyond the DAC's reach
    for (int index = 0; index < HAND_CASES; index++) begin
      set_model(hand_mv[3 * index], hand_mv[3 * index + 1], hand_mv[3 * index + 2]);
      if (reference(0) != hand_codes[2 * index] || reference(1) != hand_codes[2 * index + 1])
        miss($sformatf("hand case %0d: reference %0d and %0d", index, reference(0), reference(1)));
      exact_trim($sformatf("hand case %0d", index), 1'b0);
    end

    // seeded trims with DAC mismatch, one in four with wide offsets
    for (int trial = 0; trial < exact_count; trial++) begin
      draw_dacs(UNIT_SIGMA);
      lsb_mv = model_uniform(0.9, 1.1);
      for (int channel = 0; channel < 2; channel++)
        offset_mv[channel] = (trial % 4 == 3) ? model_uniform(-24.0, 24.0) : 5.0 * model_normal();
      comparator_mv = (trial % 4 == 1) ? model_uniform(-6.0, 6.0) : 1.5 * model_normal();
      exact_trim($sformatf("trial %0d", trial), trial % 50 == 7);
    end

    // yield with comparator noise, offsets as budgeted and as measured at ss on the drawn core
    lsb_mv = 1.0;
    noisy_trials(0.0, 0.0, 3.8, budget_yield);
    noisy_trials(5.24, 6.0, 2.5, drawn_yield);

    $display("start_cases = %0d", start_cases);
    $display("exact_trials = %0d", exact_trials);
    $display("rounded_codes = %0d", rounded_codes);
    $display("railed_codes = %0d", railed_codes);
    $display("yield_trials = %0d", yield_count);
    $display("noise_moved_codes = %0d", noise_moved_codes);
    $display("yield = %.4f", budget_yield);
    $display("yield_drawn_ss = %.4f", drawn_yield);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung bench ends without figures, so its command fails.
  initial begin
    #(1.0e10);
    $fatal(1, "trim_logic: simulation did not finish");
  end

endmodule
