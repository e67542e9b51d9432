// ============================================================================
// logic_tb.sv   Self-checking bench of csa_ctrl around csa_model
// ============================================================================

`timescale 1ps / 1ps

module logic_tb;

    // ========================================================================
    // Settings
    // ========================================================================
    // Times are integer picoseconds. clk rises at FIRST_EDGE + k * PERIOD.

    // Clock and switching cycles
    localparam longint PERIOD      = 20000;
    localparam longint HALF        = PERIOD / 2;
    localparam longint FIRST_EDGE  = 10000;
    localparam int     CYCLES      = 48;
    localparam int     CYCLE_MIN   = 8;
    localparam int     CYCLE_MAX   = 20;
    localparam int     FIRST_START = 6;
    localparam int     CLOCKS      = FIRST_START + CYCLES * CYCLE_MAX + 8;

    // Stimulus
    localparam int unsigned SEED          = 32'h2c5a_9e17;
    localparam int          RESETS        = 6;
    localparam int          INPUT_CHANGES = 5;
    localparam int          KINDS         = 9;
    localparam int          LOG_SIZE      = 1024;
    localparam longint      RESET_ASSERT  = 1000;
    localparam longint      RESET_RELEASE = 45300;
    localparam longint      CLEARANCE     = 1000;

    // Model parameters (V, V/V)
    localparam real GAIN_20   = 20.46;
    localparam real OFFSET_20 = 0.6e-3;
    localparam real STEP_20   = 0.4e-3;
    localparam real GAIN_5    = 5.07;
    localparam real OFFSET_5  = -0.9e-3;
    localparam real STEP_5    = 0.4e-3;
    localparam real VID       = 10.0e-3;

    // Judgement
    localparam longint SETTLE      = 40000;
    localparam real    TOLERANCE   = 0.01;
    localparam longint PROBE       = 500;
    localparam int     PRINT_LIMIT = 25;
    localparam int     COVER_LOADS = 4;
    localparam int     COVER_GAIN  = 20;

    // Trim codes, sign and magnitude: -7, +5, -3 and +12, -9, +4
    localparam logic [17:0] TRIM20_CODES = {6'b100011, 6'b000101, 6'b100111};
    localparam logic [17:0] TRIM5_CODES  = {6'b000100, 6'b101001, 6'b001100};

    // ========================================================================
    // Device under test and model
    // ========================================================================

    logic       clk;
    logic       rst_n;
    logic       range_req;
    logic       cycle_start;
    logic [5:0] trim20;
    logic [5:0] trim5;
    logic       rng5;
    logic       rng5_b;
    logic       range_act;
    logic [5:0] trim;

    real inp;
    real inn;
    real vid;
    real outp;
    real outn;

    csa_ctrl ctrl (
        .clk         (clk),
        .rst_n       (rst_n),
        .range_req   (range_req),
        .cycle_start (cycle_start),
        .trim20      (trim20),
        .trim5       (trim5),
        .rng5        (rng5),
        .rng5_b      (rng5_b),
        .range_act   (range_act),
        .trim        (trim)
    );

    // The model steps at 50 ps instead of 2 ps. Its settled value does not
    // depend on the step, and the run is 25 times shorter.
    csa_model #(
        .GAIN_20   (GAIN_20),
        .OFFSET_20 (OFFSET_20),
        .STEP_20   (STEP_20),
        .GAIN_5    (GAIN_5),
        .OFFSET_5  (OFFSET_5),
        .STEP_5    (STEP_5),
        .DT        (0.05)
    ) model (
        .inp  (inp),
        .inn  (inn),
        .rng5 (rng5),
        .trim (trim),
        .outp (outp),
        .outn (outn)
    );

    assign inn = 0.0;
    assign inp = vid;

    // ========================================================================
    // Helpers
    // ========================================================================

    int unsigned random_state = SEED;

    // xorshift32, so that the sequence is the same in any simulator
    function automatic int unsigned draw(input int unsigned span);
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state % span;
    endfunction

    function automatic longint edge_time(input longint index);
        return FIRST_EDGE + index * PERIOD;
    endfunction

    function automatic bit on_rising_edge(input longint time_ps);
        return time_ps >= FIRST_EDGE && (time_ps - FIRST_EDGE) % PERIOD == 0;
    endfunction

    // Moves a time at least CLEARANCE away from every clk transition
    function automatic longint clear_of_clock(input longint time_ps);
        longint phase;
        phase = (time_ps - FIRST_EDGE + PERIOD) % HALF;
        if (phase < CLEARANCE)
            return time_ps + CLEARANCE - phase;
        if (phase > HALF - CLEARANCE)
            return time_ps + HALF - phase + CLEARANCE;
        return time_ps;
    endfunction

    function automatic bit unknown(input logic [5:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real signed_code(input logic [5:0] code);
        real steps;
        steps = code[4:0];
        return code[5] ? -steps : steps;
    endfunction

    task automatic wait_until(input longint time_ps);
        if (time_ps > $time)
            #(time_ps - $time);
    endtask

    // ========================================================================
    // Plan
    // ========================================================================
    // Every stimulus is drawn at time zero, and the drivers below replay it.
    // Each switching cycle gets one kind of range request, placed against
    // its load edge L, the next load edge N and the edge D = N - 2 * PERIOD
    // at which the request must be sampled to be loaded at N:
    //   0  hold                    5  toggle just after L
    //   1  toggle anywhere         6  pulse shorter than a clock
    //   2  toggle just before D    7  pulse shorter than the cycle
    //   3  toggle just after D     8  pulse longer than the cycle
    //   4  toggle just before N

    int     cycle_length [CYCLES];
    longint load_edge    [CYCLES + 1];

    longint toggle_time  [LOG_SIZE];
    int     toggles;
    int     kind_count   [KINDS];

    longint reset_start  [RESETS];
    longint reset_end    [RESETS];
    longint input_time   [INPUT_CHANGES];

    longint last_toggle;

    function automatic longint near_offset();
        case (draw(5))
            0:       return 1;
            1:       return 50;
            2:       return 300;
            3:       return 1000;
            default: return 4000;
        endcase
    endfunction

    function automatic bit add_toggle(input longint time_ps);
        if (on_rising_edge(time_ps))
            time_ps = time_ps + 1;
        if (time_ps <= last_toggle || toggles >= LOG_SIZE)
            return 0;
        toggle_time[toggles] = time_ps;
        toggles = toggles + 1;
        last_toggle = time_ps;
        return 1;
    endfunction

    function automatic bit add_pulse(input longint start, input longint width);
        if (!add_toggle(start))
            return 0;
        return add_toggle(start + width);
    endfunction

    task automatic plan_stimulus();
        longint start, stop, deadline, span, segment, width;
        int kind, length, next_load;
        bit placed;

        // switching cycles
        load_edge[0] = edge_time(FIRST_START);
        for (int i = 0; i < CYCLES; i++) begin
            cycle_length[i] = CYCLE_MIN + draw(CYCLE_MAX - CYCLE_MIN + 1);
            load_edge[i + 1] = load_edge[i] + cycle_length[i] * PERIOD;
        end

        // range requests
        toggles = 0;
        last_toggle = 0;
        for (int k = 0; k < KINDS; k++)
            kind_count[k] = 0;
        for (int i = 0; i < CYCLES; i++) begin
            start = load_edge[i];
            stop = load_edge[i + 1];
            deadline = stop - 2 * PERIOD;
            span = stop - start;
            length = cycle_length[i];
            kind = draw(KINDS);
            case (kind)
                0: placed = 1;
                1: placed = add_toggle(start + 1 + draw(span - 1));
                2: placed = add_toggle(deadline - near_offset());
                3: placed = add_toggle(deadline + near_offset());
                4: placed = add_toggle(stop - near_offset());
                5: placed = add_toggle(start + near_offset());
                6: placed = add_pulse(start + 1 + draw(span / 2), 300 + draw(PERIOD - 600));
                7: begin
                    width = (2 + draw(length - 4)) * PERIOD + draw(PERIOD);
                    placed = add_pulse(start + 1 + draw(span - width), width);
                end
                default: begin
                    width = (length + draw(2 * length)) * PERIOD + draw(PERIOD);
                    placed = add_pulse(start + 1 + draw(span / 2), width);
                end
            endcase
            if (placed)
                kind_count[kind] = kind_count[kind] + 1;
        end

        // resets, one in each segment of the run
        // Every second one ends inside the two clocks before a load, while
        // the synchroniser would still hold a request from before the reset.
        segment = (load_edge[CYCLES] - load_edge[0]) / RESETS;
        for (int r = 0; r < RESETS; r++) begin
            start = clear_of_clock(load_edge[0] + r * segment + draw(segment - 200000));
            reset_start[r] = start;
            reset_end[r] = clear_of_clock(start + 2000 + draw(90000));
            if (r % 2 == 1) begin
                next_load = 1;
                while (next_load < CYCLES && load_edge[next_load] - 2 * PERIOD <= start + 2000)
                    next_load = next_load + 1;
                reset_end[r] = clear_of_clock(load_edge[next_load] - 2 * PERIOD + CLEARANCE
                                              + draw(2 * PERIOD - 3 * CLEARANCE));
            end
        end

        // trim codes and input
        segment = (load_edge[CYCLES] - load_edge[0]) / INPUT_CHANGES;
        for (int n = 0; n < INPUT_CHANGES; n++)
            input_time[n] = clear_of_clock(load_edge[0] + n * segment + draw(segment));
    endtask

    // ========================================================================
    // Drivers
    // ========================================================================

    task automatic drive_clock();
        clk = 1'b0;
        wait_until(FIRST_EDGE);
        repeat (CLOCKS) begin
            clk = 1'b1;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end
    endtask

    // cycle_start changes 1 ns after the edge, as from a flip-flop
    task automatic drive_cycle_start();
        cycle_start = 1'b0;
        for (int i = 0; i <= CYCLES; i++) begin
            wait_until(load_edge[i] - PERIOD + 1000);
            cycle_start = 1'b1;
            wait_until(load_edge[i] + 1000);
            cycle_start = 1'b0;
        end
    endtask

    task automatic drive_request();
        range_req = 1'b0;
        for (int t = 0; t < toggles; t++) begin
            wait_until(toggle_time[t]);
            range_req = ~range_req;
        end
    endtask

    // rst_n stays undefined until the power-on reset, as at power-up
    task automatic drive_reset();
        wait_until(RESET_ASSERT);
        rst_n = 1'b0;
        wait_until(RESET_RELEASE);
        rst_n = 1'b1;
        for (int r = 0; r < RESETS; r++) begin
            wait_until(reset_start[r]);
            rst_n = 1'b0;
            wait_until(reset_end[r]);
            rst_n = 1'b1;
        end
    endtask

    task automatic drive_inputs();
        trim20 = TRIM20_CODES[5:0];
        trim5 = TRIM5_CODES[5:0];
        vid = VID;
        for (int n = 0; n < INPUT_CHANGES; n++) begin
            wait_until(input_time[n]);
            trim20 = TRIM20_CODES[6 * ((n + 1) % 3) +: 6];
            trim5 = TRIM5_CODES[6 * ((n + 2) % 3) +: 6];
            vid = (n % 2 == 0) ? -VID : VID;
        end
    endtask

    // The drivers start 1 ps late, so that every monitor below is waiting
    // when the first values arrive.
    initial begin
        plan_stimulus();
        #1;
        fork
            drive_clock();
            drive_cycle_start();
            drive_request();
            drive_reset();
            drive_inputs();
            finish_run();
        join
    end

    // ========================================================================
    // Scoreboard
    // ========================================================================

    int checks;
    int failures;
    bit [3:0] unknown_after_reset;

    task automatic check(input bit pass, input string message);
        checks = checks + 1;
        if (!pass) begin
            failures = failures + 1;
            if (failures <= PRINT_LIMIT)
                $display("FAIL %0.3f ns: %s", $time / 1000.0, message);
            else if (failures == PRINT_LIMIT + 1)
                $display("FAIL further failures are counted but not printed");
        end
    endtask

    // Request history
    // The log holds every change of range_req as the DUT saw it, so the
    // expected range is read from times, not from a model of the flip-flops.
    longint request_time  [LOG_SIZE];
    logic   request_value [LOG_SIZE];
    int     requests;

    always @(range_req) begin
        if (requests < LOG_SIZE) begin
            request_time[requests] = $time;
            request_value[requests] = range_req;
            requests = requests + 1;
        end
    end

    function automatic logic request_before(input longint time_ps);
        for (int n = requests - 1; n >= 0; n--)
            if (request_time[n] < time_ps)
                return request_value[n];
        return 1'bx;
    endfunction

    // Expected range
    // A load at edge L takes range_req as it stood just before the edge
    // L - 2 * PERIOD, or 20 V/V if rst_n has been low since then.
    logic   expected     = 1'b0;
    longint release_time = 0;
    longint load_time    = -1;
    int     loads_to_5;
    int     loads_to_20;
    int     resets_in_5;
    int     resets_pending;
    int     loads_cleared;

    always @(posedge rst_n)
        release_time = $time;

    always @(negedge rst_n) begin
        if (expected === 1'b1)
            resets_in_5 = resets_in_5 + 1;
        if (range_req !== expected)
            resets_pending = resets_pending + 1;
        expected = 1'b0;
    end

    always @(posedge clk) begin
        longint sample;
        logic next;
        if (rst_n === 1'b1 && cycle_start === 1'b1) begin
            sample = $time - 2 * PERIOD;
            next = (sample > release_time) ? request_before(sample) : 1'b0;
            if (sample <= release_time && request_before(sample) === 1'b1)
                loads_cleared = loads_cleared + 1;
            if (next === 1'b1 && expected === 1'b0)
                loads_to_5 = loads_to_5 + 1;
            if (next === 1'b0 && expected === 1'b1)
                loads_to_20 = loads_to_20 + 1;
            expected = next;
            load_time = $time;
        end
    end

    // Outputs against the expected range, from the power-on reset on
    task automatic compare(input string where);
        if (rst_n === 1'bx)
            return;
        check(rng5 === expected,
              $sformatf("%s, rng5 = %b, expected %b", where, rng5, expected));
        check(range_act === expected,
              $sformatf("%s, range_act = %b, expected %b", where, range_act, expected));
        check(rng5_b === ~expected,
              $sformatf("%s, rng5_b = %b, expected %b", where, rng5_b, ~expected));
        check(trim === (expected ? trim5 : trim20),
              $sformatf("%s, trim = %b, expected %b", where, trim, expected ? trim5 : trim20));
    endtask

    always @(posedge clk) begin
        #(PROBE);
        compare("after the rising edge");
    end

    always @(negedge clk)
        compare("at the falling edge");

    // Range moves only on a load edge, or to 20 V/V in reset
    task automatic range_moved(input string name, input logic value);
        if (rst_n === 1'b0)
            check(value === 1'b0, $sformatf("%s went to %b in reset", name, value));
        else
            check($time == load_time,
                  $sformatf("%s went to %b away from a clk edge with cycle_start", name, value));
    endtask

    always @(rng5)
        range_moved("rng5", rng5);

    always @(range_act)
        range_moved("range_act", range_act);

    // Reset values and unknown outputs
    task automatic scan_unknown();
        if (unknown(rng5))
            unknown_after_reset[0] = 1'b1;
        if (unknown(rng5_b))
            unknown_after_reset[1] = 1'b1;
        if (unknown(range_act))
            unknown_after_reset[2] = 1'b1;
        if (unknown(trim))
            unknown_after_reset[3] = 1'b1;
    endtask

    always @(negedge rst_n) begin
        #(PROBE);
        scan_unknown();
        check(rng5 === 1'b0, $sformatf("reset, rng5 = %b", rng5));
        check(rng5_b === 1'b1, $sformatf("reset, rng5_b = %b", rng5_b));
        check(range_act === 1'b0, $sformatf("reset, range_act = %b", range_act));
        check(trim === trim20, $sformatf("reset, trim = %b, trim20 = %b", trim, trim20));
    end

    always @(posedge rst_n) begin
        #(PROBE);
        scan_unknown();
    end

    // Gain of the model
    // vod is judged once range, trim and input have been still for SETTLE,
    // with the code of the range that range_act names.
    longint still_since;
    int     gain_checks_20;
    int     gain_checks_5;

    always @(range_act or rng5 or trim or trim20 or trim5 or vid)
        still_since = $time;

    function automatic real expected_vod(input logic range);
        if (range)
            return GAIN_5 * (vid + OFFSET_5 + signed_code(trim5) * STEP_5);
        return GAIN_20 * (vid + OFFSET_20 + signed_code(trim20) * STEP_20);
    endfunction

    always @(negedge clk) begin
        real vod, target;
        if (rst_n !== 1'bx && $time - still_since >= SETTLE) begin
            vod = outp - outn;
            if (unknown(range_act)) begin
                check(0, "gain, range_act unknown");
            end else begin
                target = expected_vod(range_act);
                check(magnitude(vod - target) <= TOLERANCE * magnitude(target),
                      $sformatf("gain, range_act = %b, vod = %.3f mV, expected %.3f mV",
                                range_act, vod * 1e3, target * 1e3));
                if (range_act)
                    gain_checks_5 = gain_checks_5 + 1;
                else
                    gain_checks_20 = gain_checks_20 + 1;
            end
        end
    end

    // ========================================================================
    // Coverage and results
    // ========================================================================

    task automatic finish_run();
        wait_until(load_edge[CYCLES] + 3 * PERIOD);

        for (int k = 1; k < KINDS; k++)
            check(kind_count[k] > 0, $sformatf("coverage, range request kind %0d never placed", k));
        check(loads_to_5 >= COVER_LOADS, $sformatf("coverage, %0d loads to 5 V/V", loads_to_5));
        check(loads_to_20 >= COVER_LOADS, $sformatf("coverage, %0d loads to 20 V/V", loads_to_20));
        check(resets_in_5 > 0, "coverage, no reset in the 5 V/V range");
        check(resets_pending > 0, "coverage, no reset with a range change pending");
        check(loads_cleared > 0, "coverage, no load of 20 V/V by a reset with range_req high");
        check(gain_checks_20 >= COVER_GAIN,
              $sformatf("coverage, %0d gain checks at 20 V/V", gain_checks_20));
        check(gain_checks_5 >= COVER_GAIN,
              $sformatf("coverage, %0d gain checks at 5 V/V", gain_checks_5));
        check(requests < LOG_SIZE, "request log full");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", $countones(unknown_after_reset));
        $finish;
    endtask

endmodule
