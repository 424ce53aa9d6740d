`timescale 1ps/1ps

module encoder_tb;

  localparam int  PERIOD    = 1000;   // 1 GHz DCLK
  localparam int  MAX_WORDS = 32768;
  localparam int  MAX_LAG   = 12;
  localparam int  STDERR    = 32'h8000_0002;
  localparam int  GRID      = 1920;   // ramp points, x = -16 to 80
  localparam real STEP      = 0.05;
  localparam real SKEW      = 3.9;    // just inside the 4 LSB budgets

  logic [15:0] C;
  logic        Z, K, OU, DCLK, RST_N;
  logic [5:0]  D;
  logic        OVR, UNR;

  quafold_encoder dut (.*);

  initial DCLK = 1'b0;
  always #(PERIOD / 2) DCLK = ~DCLK;

  // STIMULUS AND RESPONSE RECORD
  // Word layout {OVR, UNR, D}. Sample n is driven at the falling edge where
  // observed[n] is taken, so observed[n + latency] answers sample n.
  logic [7:0] expected [MAX_WORDS];
  logic [7:0] observed [MAX_WORDS];
  int         case_of  [MAX_WORDS];
  real        x_of     [MAX_WORDS];
  int         samples = 0;
  int         unknowns = 0;
  bit         watch_unknowns = 1'b0;

  // thresholds of the coarse comparators for one run
  real z_edge, k_low, k_high, ou_low, ou_high;

  function automatic bit half_fold(input real y);
    real r;
    r = y - 32.0 * $floor(y / 32.0);
    return r >= 16.0;
  endfunction

  // Fine bits freeze at the ends because every folder saturates there.
  function automatic logic [15:0] fine_code(input real x);
    real xs;
    logic [15:0] bits;
    xs = (x < 0.0) ? -0.01 : (x > 64.0) ? 64.01 : x;
    for (int m = 0; m < 16; m++)
      bits[m] = half_fold(xs - m);
    return bits;
  endfunction

  function automatic logic [7:0] ideal_word(input real x);
    int n;
    if (x > 64.0)
      return {2'b10, 6'b100000};
    if (x < 0.0)
      return {2'b01, 6'b000000};
    n = $rtoi($floor(x));
    if (n > 63)
      n = 63;
    return {2'b00, 6'(n ^ (n >> 1))};
  endfunction

  function automatic string word_text(input logic [7:0] word);
    return $sformatf("D %b OVR %b UNR %b", word[5:0], word[7], word[6]);
  endfunction

  task automatic set_thresholds(input real dz, dk_low, dk_high, dou_low, dou_high);
    z_edge  = 32.0 + dz;
    k_low   = 24.0 + dk_low;
    k_high  = 40.0 + dk_high;
    ou_low  = 4.0 + dou_low;
    ou_high = 60.0 + dou_high;
  endtask

  task automatic count_unknowns;
    logic [7:0] word;
    word = {OVR, UNR, D};
    if (watch_unknowns)
      for (int b = 0; b < 8; b++)
        if ($isunknown(word[b]))
          unknowns++;
  endtask

  // One DCLK cycle: record the output, then drive the next sample. The first
  // call also releases reset, so no unknown input is ever captured.
  task automatic apply(input real x, input int case_id);
    @(negedge DCLK);
    if (samples >= MAX_WORDS)
      $fatal(1, "encoder bench: more than %0d samples", MAX_WORDS);
    observed[samples] = {OVR, UNR, D};
    count_unknowns();
    C  = fine_code(x);
    Z  = x > z_edge;
    K  = (x > k_low) && (x < k_high);
    OU = (x < ou_low) || (x > ou_high);
    RST_N = 1'b1;
    expected[samples] = ideal_word(x);
    case_of[samples]  = case_id;
    x_of[samples]     = x;
    samples++;
  endtask

  // Grid points sit 0.025 LSB off every threshold, never on one.
  function automatic real grid_x(input int g);
    return -16.0 + STEP / 2.0 + STEP * g;
  endfunction

  task automatic ramp(input int case_id);
    for (int g = 0; g < GRID; g++)
      apply(grid_x(g), case_id);
  endtask

  // SEQUENCE
  localparam int CASES = 11;
  string case_name [CASES];
  int    step_first, step_last, latency, best_misses, misses, checked, failures;
  int    case_failures [CASES];
  int    reported;

  initial begin
    C = 'x;
    Z = 1'bx;
    K = 1'bx;
    OU = 1'bx;
    RST_N = 1'b0;
    set_thresholds(0.0, 0.0, 0.0, 0.0, 0.0);

    // reset with unknown inputs; outputs must be known from the first edge on
    @(posedge DCLK);
    watch_unknowns = 1'b1;
    repeat (3) begin
      @(negedge DCLK);
      count_unknowns();
    end

    // single-sample steps between distant codes, for latency and word integrity
    case_name[0] = "steps";
    step_first = samples;
    for (int hold = 0; hold < 8; hold++) apply(grid_x(530), 0);
    for (int hold = 0; hold < 8; hold++) apply(grid_x(1330), 0);
    apply(grid_x(130), 0);
    for (int hold = 0; hold < 8; hold++) apply(grid_x(1330), 0);
    apply(grid_x(1900), 0);
    for (int hold = 0; hold < 8; hold++) apply(grid_x(10), 0);
    apply(grid_x(1100), 0);
    for (int hold = 0; hold < 8; hold++) apply(grid_x(10), 0);
    for (int n = 0; n < 200; n++)
      apply(grid_x((n * 677 + 211) % GRID), 0);
    step_last = samples;

    // ramps with Z, K and OU skewed inside their budgets
    case_name[1] = "nominal";
    set_thresholds(0.0, 0.0, 0.0, 0.0, 0.0);
    ramp(1);
    case_name[2] = "Z +3.9, K -3.9";
    set_thresholds(SKEW, -SKEW, -SKEW, 0.0, 0.0);
    ramp(2);
    case_name[3] = "Z -3.9, K +3.9";
    set_thresholds(-SKEW, SKEW, SKEW, 0.0, 0.0);
    ramp(3);
    case_name[4] = "Z +3.9, K +3.9";
    set_thresholds(SKEW, SKEW, SKEW, 0.0, 0.0);
    ramp(4);
    case_name[5] = "Z -3.9, K -3.9";
    set_thresholds(-SKEW, -SKEW, -SKEW, 0.0, 0.0);
    ramp(5);
    case_name[6] = "Z +3.9, K narrow";
    set_thresholds(SKEW, SKEW, -SKEW, 0.0, 0.0);
    ramp(6);
    case_name[7] = "Z -3.9, K narrow";
    set_thresholds(-SKEW, SKEW, -SKEW, 0.0, 0.0);
    ramp(7);
    case_name[8] = "Z +3.9, K wide";
    set_thresholds(SKEW, -SKEW, SKEW, 0.0, 0.0);
    ramp(8);
    case_name[9] = "OU wide, Z -3.9, K wide";
    set_thresholds(-SKEW, -SKEW, SKEW, SKEW, -SKEW);
    ramp(9);
    case_name[10] = "OU narrow, Z +3.9, K -3.9";
    set_thresholds(SKEW, -SKEW, -SKEW, -SKEW, SKEW);
    ramp(10);

    // flush the pipeline
    for (int n = 0; n < MAX_LAG + 2; n++)
      apply(grid_x(GRID - 1), CASES - 1);

    // LATENCY
    // The lag that matches the step section best is the latency. Any miss
    // left at that lag is counted below with the rest.
    latency = -1;
    best_misses = step_last - step_first + 1;
    for (int lag = 1; lag <= MAX_LAG; lag++) begin
      misses = 0;
      for (int n = step_first; n < step_last; n++)
        if (observed[n + lag] !== expected[n])
          misses++;
      if (misses < best_misses) begin
        best_misses = misses;
        latency = lag;
      end
    end
    if (latency < 0)
      $fatal(1, "encoder bench: no lag matches the step section");

    // COMPARISON
    checked = 0;
    failures = 0;
    reported = 0;
    foreach (case_failures[i])
      case_failures[i] = 0;
    for (int n = step_first; n + latency < samples; n++) begin
      checked++;
      if (observed[n + latency] !== expected[n]) begin
        failures++;
        case_failures[case_of[n]]++;
        if (reported < 10) begin
          $fdisplay(STDERR, "mismatch in %s at x %.3f: got %s, expected %s",
                    case_name[case_of[n]], x_of[n],
                    word_text(observed[n + latency]), word_text(expected[n]));
          reported++;
        end
      end
    end
    for (int i = 0; i < CASES; i++)
      if (case_failures[i] > 0)
        $fdisplay(STDERR, "case %s: %0d mismatched words", case_name[i], case_failures[i]);

    // FIGURES
    $display("words_checked = %0d", checked);
    $display("latency_cycles = %0d", latency);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    if (checked == 0)
      $fatal(1, "encoder bench: no word was checked");
    $finish(0);
  end

endmodule
