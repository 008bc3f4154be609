`timescale 1ps / 1ps

// Self-checking bench of tot_counter
//
// A reference model written here from the counter's definition predicts every output after each
// rising edge of clk, and a check 5 ns later compares all four outputs with it. trigger_n and
// rst_n never change at a rising edge or at a check, so what the counter's flops sample is
// defined, and the model samples the same values. Directed cases also compare the model's
// measurements with the number of rising edges inside each pulse, counted from the pulse's times.
module tot_counter_tb;

  localparam longint PERIOD = 20000;
  localparam longint EDGE_PHASE = 10000;
  localparam longint CHECK_PHASE = 15000;
  localparam longint SAFE_PHASE = 17000;
  localparam int RANDOM_PULSES = 3000;
  localparam int REPORTED_MISMATCHES = 20;

  logic        clk;
  logic        rst_n;
  logic        trigger_n;
  logic [15:0] count;
  logic        valid;
  logic        busy;
  logic        overflow;

  tot_counter dut (
      .clk(clk),
      .rst_n(rst_n),
      .trigger_n(trigger_n),
      .count(count),
      .valid(valid),
      .busy(busy),
      .overflow(overflow)
  );

  // clock: rising edges at 10 ns + k * 20 ns
  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // reference model
  // The two synchroniser flops are modelled as sampled values, so a pulse that one edge only just
  // catches is judged exactly as the counter's flops saw it. A time over threshold is a run of
  // rising edges whose synchronised sample reads set, after one that read idle; the synchronised
  // samples read set until two samples have been taken after reset.
  int          released_edges;
  bit          sample_first;
  bit          sample_second;
  bit          previous_seen;
  int          run_length;
  logic [15:0] model_count;
  logic        model_valid;
  logic        model_busy;
  logic        model_overflow;
  int          lengths[$];
  int          discarded;  // resets after which the first sample found the trigger set

  task automatic model_reset();
    released_edges = 0;
    sample_first = 1'b1;
    sample_second = 1'b1;
    previous_seen = 1'b1;
    run_length = 0;
    model_count = 16'd0;
    model_valid = 1'b0;
    model_busy = 1'b0;
    model_overflow = 1'b0;
  endtask

  task automatic model_edge(input bit sampled);
    bit seen;
    seen = sample_second;
    sample_second = sample_first;
    sample_first = sampled;
    model_valid = 1'b0;
    if (seen && !previous_seen) begin
      run_length = 1;
    end else if (seen && run_length > 0) begin
      run_length = run_length + 1;
    end else if (run_length > 0) begin
      model_valid = 1'b1;
      model_count = run_length > 65535 ? 16'hFFFF : run_length[15:0];
      model_overflow = run_length > 65535;
      lengths.push_back(run_length);
      run_length = 0;
    end
    model_busy = run_length > 0;
    previous_seen = seen;
  endtask

  // reset is asserted at once; the counter's logic first acts on the third rising edge with rst_n high
  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      model_reset();
    end else begin
      released_edges = released_edges + 1;
      if (released_edges == 3 && !trigger_n) discarded = discarded + 1;
      if (released_edges >= 3) model_edge(~trigger_n);
    end
  end

  // check of every output, 5 ns after each rising edge
  int checks;
  int failures;

  task automatic compare(input string name, input logic [15:0] seen, input logic [15:0] expected);
    if (seen !== expected) begin
      failures = failures + 1;
      if (failures <= REPORTED_MISMATCHES)
        $display("mismatch at %0t ps: %s is %h, the model gives %h", $time, name, seen, expected);
    end
  endtask

  always @(posedge clk) begin
    #(CHECK_PHASE - EDGE_PHASE);
    checks = checks + 1;
    compare("count", count, model_count);
    compare("valid", {15'd0, valid}, {15'd0, model_valid});
    compare("busy", {15'd0, busy}, {15'd0, model_busy});
    compare("overflow", {15'd0, overflow}, {15'd0, model_overflow});
  end

  // stimulus helpers
  integer seed = 7;
  int expected[$];
  string case_name;

  function automatic longint uniform(input longint low, input longint high);
    uniform = low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Inputs change only off the rising edges and the checks, one picosecond later where needed.
  task automatic wait_ps(input longint delay);
    longint phase;
    #(delay);
    phase = $time % PERIOD;
    if (phase == EDGE_PHASE || phase == CHECK_PHASE) #1;
  endtask

  task automatic wait_phase(input longint phase);
    wait_ps((phase - ($time % PERIOD) + PERIOD - 1) % PERIOD + 1);
  endtask

  function automatic int edges_between(input longint start, input longint stop);
    edges_between = int'((stop - EDGE_PHASE - 1) / PERIOD - (start - EDGE_PHASE) / PERIOD);
  endfunction

  // a pulse of the given width at the present time; its rising edges are expected as one count
  task automatic pulse(input longint width);
    longint start;
    int edges;
    start = $time;
    trigger_n = 1'b0;
    wait_ps(width);
    trigger_n = 1'b1;
    edges = edges_between(start, $time);
    if (edges > 0) expected.push_back(edges);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    expected.delete();
    lengths.delete();
  endtask

  // after a case: the model's measurements against the edges counted from the pulses' times
  task automatic end_case();
    int index;
    wait_ps(6 * PERIOD);
    if (lengths.size() != expected.size()) begin
      failures = failures + 1;
      $display("case %s: %0d measurements, %0d pulses expected", case_name, lengths.size(), expected.size());
    end else begin
      for (index = 0; index < expected.size(); index = index + 1) begin
        if (lengths[index] != expected[index]) begin
          failures = failures + 1;
          $display("case %s: measurement %0d spans %0d edges, %0d expected", case_name, index, lengths[index],
                   expected[index]);
        end
      end
    end
  endtask

  task automatic apply_reset(input longint width);
    rst_n = 1'b0;
    wait_ps(width);
    rst_n = 1'b1;
  endtask

  // random pulses
  int random_measurements;
  int random_resets;

  task automatic random_pulses();
    int index;
    longint gap;
    longint width;
    longint lead;
    int kind;
    for (index = 0; index < RANDOM_PULSES; index = index + 1) begin
      kind = int'(uniform(0, 99));
      if (kind < 10) gap = uniform(100, 3 * PERIOD / 2);
      else gap = uniform(PERIOD / 5, 30 * PERIOD);
      kind = int'(uniform(0, 99));
      if (kind < 30) width = uniform(100, 5 * PERIOD / 2);
      else if (kind < 85) width = uniform(5 * PERIOD / 2, 100 * PERIOD);
      else width = uniform(100 * PERIOD, 1500 * PERIOD);
      kind = int'(uniform(0, 99));
      if (kind < 2) begin
        wait_ps(uniform(1, gap));
        apply_reset(uniform(100, 5 * PERIOD));
        random_resets = random_resets + 1;
      end
      wait_ps(gap);
      trigger_n = 1'b0;
      if (kind >= 2 && kind < 5) begin
        lead = uniform(1, width);
        wait_ps(lead);
        apply_reset(uniform(100, 5 * PERIOD));
        random_resets = random_resets + 1;
        wait_ps(width - lead + 1);
      end else begin
        wait_ps(width);
      end
      trigger_n = 1'b1;
      random_measurements = random_measurements + lengths.size();
      lengths.delete();
    end
    wait_ps(6 * PERIOD);
    random_measurements = random_measurements + lengths.size();
  endtask

  // directed cases, then random pulses, then saturation
  initial begin
    longint start;
    int phase_index;
    int width_index;
    longint phases[4];
    longint widths[6];
    int index;

    checks = 0;
    failures = 0;
    discarded = 0;
    random_measurements = 0;
    random_resets = 0;
    model_reset();
    rst_n = 1'b0;
    trigger_n = 1'b1;
    wait_ps(3 * PERIOD + 3000);
    rst_n = 1'b1;
    wait_ps(6 * PERIOD);

    // pulses shorter than two clocks, at phases around the rising edge
    phases = '{9700, 10001, 12000, 19999};
    widths = '{1000, 5000, 19000, 20001, 25000, 39000};
    begin_case("short pulses");
    for (phase_index = 0; phase_index < 4; phase_index = phase_index + 1) begin
      for (width_index = 0; width_index < 6; width_index = width_index + 1) begin
        wait_phase(phases[phase_index]);
        pulse(widths[width_index]);
        wait_ps(4 * PERIOD);
      end
    end
    end_case();

    // back to back: a gap that holds one rising edge, one that holds none, then single clocks
    begin_case("back to back");
    wait_phase(SAFE_PHASE);
    pulse(5 * PERIOD);
    wait_ps(14000);
    pulse(3 * PERIOD);
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    trigger_n = 1'b0;
    wait_ps(5 * PERIOD);
    trigger_n = 1'b1;
    wait_ps(2000);
    trigger_n = 1'b0;
    wait_ps(3 * PERIOD);
    trigger_n = 1'b1;
    expected.push_back(8);
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    for (index = 0; index < 10; index = index + 1) begin
      pulse(PERIOD);
      wait_ps(PERIOD);
    end
    end_case();

    // rst_n released in the middle of a pulse: no count, then the next pulse counts
    begin_case("reset released inside a pulse");
    wait_phase(SAFE_PHASE);
    trigger_n = 1'b0;
    wait_ps(10 * PERIOD + 4100);
    apply_reset(3 * PERIOD);
    wait_ps(50 * PERIOD);
    trigger_n = 1'b1;
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    pulse(7 * PERIOD);
    end_case();

    // the trigger set while reset is held, and still set at release
    begin_case("trigger set at reset release");
    wait_phase(3000);
    rst_n = 1'b0;
    wait_ps(PERIOD + 2000);
    trigger_n = 1'b0;
    wait_ps(2 * PERIOD);
    rst_n = 1'b1;
    wait_ps(100 * PERIOD);
    trigger_n = 1'b1;
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    pulse(4 * PERIOD);
    end_case();

    // reset asserted while counting: the count is lost and the rest of the pulse ignored
    begin_case("reset while counting");
    wait_phase(SAFE_PHASE);
    trigger_n = 1'b0;
    wait_ps(20 * PERIOD + 6000);
    apply_reset(PERIOD);
    wait_ps(10 * PERIOD);
    trigger_n = 1'b1;
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    pulse(6 * PERIOD);
    end_case();

    // The logic leaves reset on the second rising edge after release and samples on the third, so
    // a pulse that starts before that sample is never seen idle and is discarded.
    begin_case("pulse before the first sample");
    wait_phase(3000);
    rst_n = 1'b0;
    wait_ps(2 * PERIOD);
    rst_n = 1'b1;
    wait_ps(2 * PERIOD);
    trigger_n = 1'b0;
    wait_ps(8 * PERIOD);
    trigger_n = 1'b1;
    end_case();

    begin_case("pulse after the first sample");
    wait_phase(3000);
    rst_n = 1'b0;
    wait_ps(2 * PERIOD);
    rst_n = 1'b1;
    wait_ps(3 * PERIOD);
    pulse(5 * PERIOD);
    end_case();

    // random pulses asynchronous to the clock, with a few resets among them
    random_pulses();

    // saturation: just below, at and past 16'hFFFF, then a short pulse that must clear overflow
    begin_case("saturation");
    wait_phase(SAFE_PHASE);
    pulse(65534 * PERIOD);
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    pulse(65535 * PERIOD);
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    pulse(65536 * PERIOD);
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    pulse(70000 * PERIOD);
    wait_ps(6 * PERIOD);
    wait_phase(SAFE_PHASE);
    pulse(3 * PERIOD);
    end_case();

    // coverage of the random part
    if (random_measurements < RANDOM_PULSES / 2) begin
      failures = failures + 1;
      $display("coverage: %0d random measurements", random_measurements);
    end
    if (random_resets < 20) begin
      failures = failures + 1;
      $display("coverage: %0d random resets", random_resets);
    end
    if (discarded < 2) begin
      failures = failures + 1;
      $display("coverage: %0d discarded pulses", discarded);
    end

    $display("checks = %0d", checks);
    $display("random_measurements = %0d", random_measurements);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
