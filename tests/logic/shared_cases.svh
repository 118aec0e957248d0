// The including testbench declares the ports of elmis_ctrl, gclk, the electrode current
// i_out (A), CLOCK_NS, HALF_NS, ARM_CLOCKS and SETTLE_CLOCKS, drives cmp from cmp_forced
// while cmp_override is set, and defines sweep_codes(name).

`include "reference_search.svh"

// status word (rsel 15)
localparam int STATUS_GRANTED = 0;
localparam int STATUS_REFUSED = 1;
localparam int STATUS_VALID = 2;
localparam int STATUS_ERR = 3;
localparam int STATUS_WRITE_PENDING = 4;
localparam int STATUS_CAL_PENDING = 5;

// longest wait for a calibration, in clocks
localparam int CALIBRATION_CLOCKS = 30000;

// check bookkeeping
int passed = 0, failed = 0;

task automatic check(input string name, input bit ok);
  if (ok) begin
    passed++;
    $display("PASS %s", name);
  end else begin
    failed++;
    $display("FAIL %s", name);
  end
endtask

task automatic clocks(input int count);
  repeat (count) @(posedge clk);
endtask

// sequence monitor
real  release_time, window_start, previous_end, cal_on_rise;
int   measurement = -1;
int   expected_count [22];
int   sequence_errors = 0;
int   measurements_seen = 0;
logic [11:0] window_sel [22];

always @(posedge cal_on) begin
  cal_on_rise = $realtime;
  measurement = -1;
end

always @(negedge s_rst) if (cal_on) begin
  measurement++;
  release_time = $realtime;
  if (measurement == 0) begin
    if ($realtime - cal_on_rise != (SETTLE_CLOCKS + ARM_CLOCKS) * CLOCK_NS) begin
      sequence_errors++;
      $display("  first release %0.1f ns after cal_on", $realtime - cal_on_rise);
    end
  end else if ($realtime - previous_end != ARM_CLOCKS * CLOCK_NS) begin
    sequence_errors++;
    $display("  arm of measurement %0d lasted %0.1f ns", measurement, $realtime - previous_end);
  end
end

always @(posedge s_int) if (cal_on) begin
  window_start = $realtime;
  window_sel[measurement] = sel;
  expected_count[measurement] = -1;
  measurements_seen++;
  if ($realtime - release_time != CLOCK_NS) begin
    sequence_errors++;
    $display("  window %0d began %0.1f ns after the release", measurement, $realtime - release_time);
  end
  #1;
  if (s_dump !== 1'b0 || s_rst !== 1'b0 || mute !== 1'b0) begin
    sequence_errors++;
    $display("  window %0d switches wrong at its start", measurement);
  end
end

always @(posedge mute) if (cal_on) begin
  if ($realtime - window_start != ((measurement == 9) ? 16 : 8) * CLOCK_NS) begin
    sequence_errors++;
    $display("  window %0d lasted %0.1f ns", measurement, $realtime - window_start);
  end
end

always @(posedge cmp) if (s_int && measurement >= 0 && expected_count[measurement] < 0)
  expected_count[measurement] = int'($floor(($realtime - window_start) / HALF_NS)) + 1;

always @(negedge s_int) if (busy) begin
  previous_end = $realtime;
  #1;
  if (s_rst !== 1'b1 || s_dump !== ~cal_on || mute !== 1'b0) begin
    sequence_errors++;
    $display("  measurement %0d switches wrong at its end", measurement);
  end
end

// node o stays on vrr or int, off the dump node, for the whole calibration
always @(s_dump or cal_on) #0.1 if (cal_on && s_dump !== 1'b0) begin
  sequence_errors++;
  $display("  s_dump high during calibration at %0.1f ns", $realtime);
end

// electrode and clock watch
logic electrode_forbidden = 1'b0;
int   electrode_violations = 0;
int   s_elec_changes = 0, sel_changes = 0, current_changes = 0, gated_edges = 0;

always @(posedge s_elec) if (electrode_forbidden) electrode_violations++;
always @(s_elec) s_elec_changes++;
always @(sel) sel_changes++;
always @(i_out) current_changes++;
always @(posedge gclk) gated_edges++;

task automatic forbid_electrode();
  electrode_violations = 0;
  electrode_forbidden = 1'b1;
endtask

task automatic check_gated_clock_still(input string name);
  int edges_before;
  edges_before = gated_edges;
  clocks(1000);
  check(name, gated_edges == edges_before && busy === 1'b0);
endtask

// exact counts: cmp rises in the middle of the half clock before the wanted count
bit   cmp_override = 1'b0;
bit   counts_forced = 1'b0;
int   forced_count [22];
logic cmp_forced = 1'b0;

task automatic raise_forced(input int index);
  #((forced_count[index] - 1) * HALF_NS + HALF_NS / 2);
  if (s_int && measurement == index) cmp_forced = 1'b1;
endtask

always @(posedge s_int) if (cal_on && counts_forced && measurement >= 0) raise_forced(measurement);
always @(posedge s_rst) if (counts_forced) cmp_forced = 1'b0;

task automatic force_counts();
  counts_forced = 1'b1;
  cmp_forced = 1'b0;
  cmp_override = 1'b1;
endtask

task automatic hold_cmp(input logic level);
  counts_forced = 1'b0;
  cmp_forced = level;
  cmp_override = 1'b1;
endtask

task automatic release_cmp();
  counts_forced = 1'b0;
  cmp_override = 1'b0;
endtask

// counts above the pedestal of the element table
int table_counts [12] = '{8, 14, 25, 44, 77, 135, 236, 412, 722, 1263, 2210, 3868};

task automatic set_counts(input int pedestal, input int pedestal_plus_one, input int bleed, input int element0,
                          input int element11);
  forced_count[0] = pedestal + 20;
  for (int m = 1; m <= 8; m++) forced_count[m] = pedestal + ((m <= pedestal_plus_one) ? 1 : 0);
  forced_count[9] = pedestal + bleed;
  for (int k = 0; k < 12; k++) forced_count[10 + k] = pedestal + table_counts[k];
  forced_count[10] = element0;
  forced_count[21] = element11;
endtask

// stimulus helpers
task automatic write_code(input logic [7:0] value);
  code = value;
  wr = 1'b1;
  clocks(4);
  wr = 1'b0;
  clocks(2);
endtask

task automatic wait_idle(input int limit, output bit ok);
  ok = 1'b0;
  for (int i = 0; i < limit; i++) begin
    @(posedge clk);
    if (!busy) begin
      ok = 1'b1;
      return;
    end
  end
endtask

// busy low for five clocks in a row
task automatic wait_quiet(input int limit, output bit ok);
  int quiet = 0;
  ok = 1'b0;
  for (int i = 0; i < limit; i++) begin
    @(posedge clk);
    quiet = busy ? 0 : quiet + 1;
    if (quiet == 5) begin
      ok = 1'b1;
      return;
    end
  end
endtask

task automatic apply_code(input logic [7:0] value);
  bit ok;
  write_code(value);
  clocks(2);
  wait_idle(200, ok);
endtask

task automatic calibrate(output bit finished);
  for (int m = 0; m < 22; m++) expected_count[m] = -1;
  sequence_errors = 0;
  measurements_seen = 0;
  cal = 1'b1;
  clocks(4);
  cal = 1'b0;
  clocks(4);
  wait_idle(CALIBRATION_CLOCKS, finished);
endtask

task automatic read_status(output logic [13:0] word);
  logic [3:0] saved;
  saved = rsel;
  rsel = 4'd15;
  #1 word = rdata;
  rsel = saved;
endtask

task automatic read_all_ones(output bit all_ones);
  all_ones = 1'b1;
  for (int r = 0; r < 14; r++) begin
    rsel = 4'(r);
    #1 if (rdata !== 14'h3fff) all_ones = 1'b0;
  end
  rsel = 4'd0;
endtask

function automatic bit idle_outputs();
  idle_outputs = s_rst === 1'b1 && s_dump === 1'b1 && s_int === 1'b0 && s_elec === 1'b0
              && mute === 1'b0 && cal_on === 1'b0 && sel === 12'd0 && busy === 1'b0;
endfunction

// a code applied and its set compared with the reference search
task automatic search_code(input int value, inout int mismatches);
  apply_code(8'(value));
  if (sel !== reference_search(value)) begin
    mismatches++;
    if (mismatches <= 4) $display("  code %0d: sel %03h, reference %03h", value, sel, reference_search(value));
  end
endtask

// one-clock wr strobe, 30 ns after a clock edge, with the bus moved after hold_ns
task automatic strobe_code(input logic [7:0] value, input logic [7:0] next, input real hold_ns);
  @(posedge clk);
  #30 code = value;
  #10 wr = 1'b1;
  #(hold_ns) code = next;
  #(CLOCK_NS - hold_ns) wr = 1'b0;
endtask

// one stim pulse: 1 whole, 0 refused, -1 cut, late, or with its set or current changed
real pulse_current;

task automatic stim_pulse(input real width_ns, output int verdict, output logic [13:0] word);
  int   elec_before, sel_before, current_before;
  logic start_level;
  stim = 1'b1;
  #2 start_level = s_elec;
  elec_before = s_elec_changes;
  sel_before = sel_changes;
  current_before = current_changes;
  read_status(word);
  pulse_current = i_out;
  #(width_ns - 3);
  if (s_elec_changes != elec_before || s_elec !== start_level
      || (start_level && (sel_changes != sel_before || current_changes != current_before)))
    verdict = -1;
  else
    verdict = (start_level === 1'b1) ? 1 : 0;
  stim = 1'b0;
  #2 if (s_elec !== 1'b0) verdict = -1;
endtask

// exact checks of one calibration against the counts seen by the monitor
int saved_weight_fx [12];
int saved_pedestal_sum;

task automatic check_calibration(input string name);
  int expected_sum = 0;
  bit weights_ok = 1'b1, sel_ok = 1'b1;
  logic [13:0] word;
  read_back();
  for (int m = 1; m <= 8; m++) expected_sum += expected_count[m];
  check({name, ": 22 measurements with correct switch timing"}, measurements_seen == 22 && sequence_errors == 0);
  for (int m = 0; m < 22; m++)
    if (window_sel[m] !== ((m < 10) ? 12'd0 : 12'd1 << (m - 10))) sel_ok = 1'b0;
  check({name, ": sel is zero for pedestals and one-hot for elements"}, sel_ok);
  $display("  pedestal counts %0d (discarded), %0d .. %0d, bleed %0d, sum %0d",
           expected_count[0], expected_count[1], expected_count[8], expected_count[9], pedestal_sum);
  check({name, ": pedestal sum (rsel 12) excludes the first pedestal"}, pedestal_sum == expected_sum);
  check({name, ": bleed weight (rsel 13) is the 16-clock pedestal less the average"},
        bleed_fx == 8 * expected_count[9] - pedestal_sum);
  for (int k = 0; k < 12; k++)
    if (weight_fx[k] != 8 * expected_count[10 + k] - pedestal_sum) begin
      weights_ok = 1'b0;
      $display("  weight %0d read %0d/8, expected %0d/8", k, weight_fx[k], 8 * expected_count[10 + k] - pedestal_sum);
    end
  check({name, ": weights (rsel 0 to 11) are counts less the pedestal average"}, weights_ok);
  check({name, ": raw count (rsel 14) is the last measurement"}, raw_count == expected_count[21]);
  read_status(word);
  check({name, ": status word shows valid weights and nothing pending"},
        word[STATUS_VALID] === 1'b1 && word[STATUS_ERR] === 1'b0 && word[6:4] === 3'b000 && word[13:7] === '0);
endtask

// host pin races, from a calibrated idle state
task automatic host_races();
  bit   finished, ok, busy_before_edge;
  int   edges_before, verdict, whole, refused, cut, late_set, wrong_status, busy_wrong, no_calibration;
  real  edge_time, stim_fall;
  logic [13:0] word;
  logic [7:0]  value;

  // write during stim
  apply_code(8'd50);
  stim = 1'b1;
  clocks(5);
  write_code(8'd200);
  clocks(50);
  read_status(word);
  check("wr during stim: held while stim is high, with busy high",
        busy === 1'b1 && word[STATUS_WRITE_PENDING] === 1'b1 && sel === reference_search(50) && s_elec === 1'b1);
  stim = 1'b0;
  clocks(6);
  check("wr during stim: applied after stim falls", busy === 1'b1);
  wait_idle(200, finished);
  check("wr during stim: new set after the search", finished && sel === reference_search(200));

  // busy from the wr edge itself, with the clock still gated
  clocks(3);
  @(posedge clk);
  #20 edges_before = gated_edges;
  code = 8'd60;
  wr = 1'b1;
  #1 check("busy: high within 1 ns of the wr edge, before any gated clock edge",
           busy === 1'b1 && gated_edges == edges_before);
  #99 wr = 1'b0;
  wait_idle(200, finished);
  check("busy: falls once the new set has settled", finished && sel === reference_search(60));

  // one-clock wr strobe with the bus moving right after it
  strobe_code(8'd200, 8'd33, CLOCK_NS);
  clocks(2);
  wait_idle(200, finished);
  check("one-clock wr: code taken at the wr edge, bus moved as wr falls", finished && sel === reference_search(200));
  strobe_code(8'd111, 8'd44, 5.0);
  clocks(2);
  wait_idle(200, finished);
  check("one-clock wr: code taken at the wr edge, bus moved 5 ns after it", finished && sel === reference_search(111));

  // two writes before the first is searched: the last one wins
  strobe_code(8'd20, 8'd20, 50.0);
  strobe_code(8'd230, 8'd230, 50.0);
  clocks(2);
  wait_idle(400, finished);
  check("two quick writes: the second code is searched", finished && sel === reference_search(230));

  // stim swept after wr in 50 ns steps: every pulse whole or refused
  whole = 0;
  refused = 0;
  cut = 0;
  late_set = 0;
  wrong_status = 0;
  busy_wrong = 0;
  wait_quiet(300, finished);
  for (int step = 1; step <= 140; step++) begin
    value = (step % 2) ? 8'd200 : 8'd50;
    @(posedge clk);
    #30 code = value;
    wr = 1'b1;
    fork
      #(CLOCK_NS) wr = 1'b0;
      begin
        #(step * 50.0);
        busy_before_edge = busy;
        stim_pulse(1000.0, verdict, word);
      end
    join
    if (verdict < 0) cut++;
    else if (verdict == 1) begin
      whole++;
      if (sel !== reference_search(value)) late_set++;
    end else refused++;
    if (verdict >= 0 && (word[STATUS_GRANTED] !== (verdict == 1) || word[STATUS_REFUSED] !== (verdict == 0)))
      wrong_status++;
    if (verdict >= 0 && busy_before_edge !== (verdict == 0)) busy_wrong++;
    wait_quiet(300, finished);
    if (!finished || sel !== reference_search(value)) late_set++;
  end
  $display("  stim after wr: %0d whole, %0d refused, %0d cut", whole, refused, cut);
  check("stim swept after wr: no pulse cut, both outcomes seen", cut == 0 && whole > 0 && refused > 0);
  check("stim swept after wr: refused exactly while busy, status word agrees", busy_wrong == 0 && wrong_status == 0);
  check("stim swept after wr: a whole pulse carries the new set, and every write is searched", late_set == 0);

  // wr 150 ns before stim
  apply_code(8'd40);
  @(posedge clk);
  #30 code = 8'd180;
  wr = 1'b1;
  #100 wr = 1'b0;
  #50 busy_before_edge = busy;
  stim_pulse(2000.0, verdict, word);
  check("wr 150 ns before stim: busy high at the stim edge, pulse refused", busy_before_edge === 1'b1 && verdict == 0);
  check("wr 150 ns before stim: status word shows a refused pulse and a pending write",
        word[STATUS_GRANTED] === 1'b0 && word[STATUS_REFUSED] === 1'b1 && word[STATUS_WRITE_PENDING] === 1'b1);
  clocks(2);
  check("wr 150 ns before stim: search runs after stim falls", busy === 1'b1);
  wait_idle(300, finished);
  read_status(word);
  check("wr 150 ns before stim: new set, busy low, status word still refused",
        finished && sel === reference_search(180) && word[STATUS_REFUSED] === 1'b1 && word[STATUS_WRITE_PENDING] === 1'b0);
  stim_pulse(500.0, verdict, word);
  check("wr 150 ns before stim: the next stim is granted", verdict == 1 && word[STATUS_GRANTED] === 1'b1 && word[STATUS_REFUSED] === 1'b0);
  clocks(3);

  // cal during a search, and during the settling after it
  for (int variant = 0; variant < 2; variant++) begin
    @(posedge clk);
    #30 code = variant ? 8'd150 : 8'd70;
    wr = 1'b1;
    #100 wr = 1'b0;
    #((variant ? 3000.0 : 600.0) - 100.0) cal = 1'b1;
    #100 cal = 1'b0;
    ok = 1'b1;
    for (int i = 0; i < CALIBRATION_CLOCKS && cal_on !== 1'b1; i++) begin
      @(posedge clk);
      if (busy !== 1'b1) ok = 1'b0;
    end
    ok = ok && cal_on === 1'b1;
    wait_idle(CALIBRATION_CLOCKS, finished);
    read_back();
    check(variant ? "cal during the settling: a calibration follows and completes, busy high throughout"
                  : "cal during a search: a calibration follows and completes, busy high throughout",
          ok && finished && err === 1'b0 && sel === reference_search(variant ? 150 : 70));
  end

  // cal 50 ns before stim
  @(posedge clk);
  #30 cal = 1'b1;
  #50 busy_before_edge = busy;
  fork
    #50 cal = 1'b0;
    stim_pulse(2000.0, verdict, word);
  join
  stim_fall = $realtime;
  check("cal 50 ns before stim: busy high at the stim edge, pulse refused", busy_before_edge === 1'b1 && verdict == 0);
  check("cal 50 ns before stim: status word shows a refused pulse and a pending calibration",
        word[STATUS_GRANTED] === 1'b0 && word[STATUS_REFUSED] === 1'b1 && word[STATUS_CAL_PENDING] === 1'b1);
  check("cal 50 ns before stim: calibration waits for stim to fall", cal_on === 1'b0 && busy === 1'b1);
  wait_idle(CALIBRATION_CLOCKS, finished);
  read_status(word);
  check("cal 50 ns before stim: calibration runs after the pulse",
        finished && err === 1'b0 && cal_on_rise > stim_fall && word[STATUS_CAL_PENDING] === 1'b0);

  // stim swept after cal in 50 ns steps, then 2 and 4 us after it
  cut = 0;
  refused = 0;
  no_calibration = 0;
  for (int step = 1; step <= 12; step++) begin
    @(posedge clk);
    #30 cal = 1'b1;
    edge_time = $realtime;
    fork
      #(CLOCK_NS) cal = 1'b0;
      begin
        #((step <= 10) ? step * 50.0 : (step - 10) * 2000.0);
        stim_pulse(1000.0, verdict, word);
      end
    join
    if (verdict < 0) cut++;
    if (verdict == 0 && word[STATUS_REFUSED] === 1'b1) refused++;
    wait_idle(CALIBRATION_CLOCKS, finished);
    if (!finished || err !== 1'b0 || !(cal_on_rise > edge_time)) no_calibration++;
  end
  check("stim swept after cal: every pulse refused, none cut", cut == 0 && refused == 12);
  check("stim swept after cal: each cal is followed by a calibration", no_calibration == 0);
endtask

// failed and limiting calibrations, then one on the analog side of saved_weight_fx
task automatic calibration_cases();
  bit   finished, all_ones, same;
  int   verdict;
  logic [13:0] word;

  // forced timeout
  hold_cmp(1'b0);
  calibrate(finished);
  release_cmp();
  read_back();
  check("timeout: err set and calibration ended", finished && err === 1'b1 && cal_on === 1'b0);
  check("timeout: raw count reads 8191", raw_count == 8191);
  read_all_ones(all_ones);
  check("timeout: rsel 0 to 13 read all ones", all_ones);
  check("timeout: sel zero and switches at rest", idle_outputs());
  read_status(word);
  check("timeout: status word shows err and no valid weights", word[STATUS_ERR] === 1'b1 && word[STATUS_VALID] === 1'b0);
  apply_code(8'd200);
  stim_pulse(300.0, verdict, word);
  check("timeout: stim does not reach the electrode", verdict == 0 && sel === 12'd0 && pulse_current == 0.0);
  clocks(3);

  // comparator already high when counting starts
  hold_cmp(1'b1);
  calibrate(finished);
  release_cmp();
  check("cmp high at counting start: err set", finished && err === 1'b1 && measurements_seen == 1);
  read_all_ones(all_ones);
  check("cmp high at counting start: rsel 0 to 13 read all ones, sel zero", all_ones && idle_outputs());

  // crossing of element 11 at exactly 8190 half counts, then 8191
  force_counts();
  set_counts(100, 3, 16, 108, 8190);
  apply_code(8'd100);
  calibrate(finished);
  read_back();
  check("8190 half counts: accepted", finished && err === 1'b0 && raw_count == 8190);
  check("8190 half counts: weight 11 is the count less the pedestal average",
        pedestal_sum == 803 && weight_fx[11] == 8 * 8190 - 803);
  set_counts(100, 3, 16, 108, 8191);
  calibrate(finished);
  read_back();
  check("8191 half counts: err set, raw count 8191", finished && err === 1'b1 && raw_count == 8191);
  read_all_ones(all_ones);
  check("8191 half counts: weights read all ones", all_ones && sel === 12'd0);

  // dead element 0 with pedestal fraction 7/8, so its weight is -7/8 of a count
  set_counts(100, 7, 16, 100, 100 + table_counts[11]);
  calibrate(finished);
  read_back();
  check("dead element 0: completes, weight 0 reads -7/8", finished && err === 1'b0 && weight_fx[0] == -7);
  sweep_codes("dead element 0, fraction 7/8");
  apply_code(8'd1);
  check("dead element 0: its negative weight is always kept", sel[0] === 1'b1);
  release_cmp();

  // stim during the window of element 11
  apply_code(8'd100);
  fork
    calibrate(finished);
    begin
      do @(posedge s_int); while (sel !== 12'h800);
      #200 stim = 1'b1;
      forbid_electrode();
    end
  join
  clocks(50);
  check("stim during element 11 window: never reaches the electrode", electrode_violations == 0 && s_elec === 1'b0);
  electrode_forbidden = 1'b0;
  read_back();
  check("stim during element 11 window: calibration completes, err cleared", finished && err === 1'b0);
  check("stim during element 11 window: weight 11 unchanged", weight_fx[11] == saved_weight_fx[11]);
  same = 1'b1;
  for (int k = 0; k < 12; k++) if (weight_fx[k] != saved_weight_fx[k]) same = 1'b0;
  check("stim during element 11 window: every weight as in the first calibration", same && pedestal_sum == saved_pedestal_sum);
  stim = 1'b0;
  clocks(3);
  stim = 1'b1;
  #5 check("stim during element 11 window: a new stim reaches the electrode", s_elec === 1'b1);
  stim = 1'b0;
  clocks(3);
endtask
