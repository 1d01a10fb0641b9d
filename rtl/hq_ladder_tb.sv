// Self-checking testbench of the level controller, judged through the model's output at each level.
`timescale 1ns / 1ps

module hq_ladder_tb;

    localparam real HALF_PERIOD_NS = 15.625;
    localparam int  STATES         = 5;
    localparam int  OFF            = 0;
    localparam int  NONE           = -1;
    localparam int  NEVER          = -1000000;
    localparam int  RUN_CLOCKS     = 20000;

    // Rows of the level table as {bias_en, branch_b_en, unit_en[3:0], unit_1_low}, by state
    localparam logic [6:0] ROW_OFF = 7'b0_0_0000_0;
    localparam logic [6:0] ROW_0   = 7'b1_0_0001_1;
    localparam logic [6:0] ROW_1   = 7'b1_0_0001_0;
    localparam logic [6:0] ROW_2   = 7'b1_0_0011_0;
    localparam logic [6:0] ROW_3   = 7'b1_1_1111_0;

    // DEVICE
    logic       clk = 1'b0;
    logic       rst_n;
    logic       tx_en;
    logic [1:0] level;
    logic       bias_en;
    logic       branch_b_en;
    logic [3:0] unit_en;
    logic       unit_1_low;
    logic       ready;

    hq_ladder dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .tx_en       (tx_en),
        .level       (level),
        .bias_en     (bias_en),
        .branch_b_en (branch_b_en),
        .unit_en     (unit_en),
        .unit_1_low  (unit_1_low),
        .ready       (ready)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    int bias_wait;
    int first_step;
    int ramp_step;
    int failures = 0;
    int clock    = 0;
    bit finished = 1'b0;

    function automatic void fail(string message);
        failures++;
        $display("FAIL clock %0d: %s", clock, message);
    endfunction

    // Icarus's $isunknown misreads some concatenations, so an X or Z is found by the reduction instead.
    function automatic bit unknown(logic [7:0] value);
        return ^value === 1'bx;
    endfunction

    function automatic logic [6:0] enables();
        return {bias_en, branch_b_en, unit_en, unit_1_low};
    endfunction

    // The off row stands with the bias on too, during the bias wait and before the bias drops.
    function automatic int state_of(logic [6:0] row);
        case (row)
            ROW_OFF, 7'b1_0_0000_0: return 0;
            ROW_0:                  return 1;
            ROW_1:                  return 2;
            ROW_2:                  return 3;
            ROW_3:                  return 4;
            default:                return -1;
        endcase
    endfunction

    function automatic bit at_state(int state);
        logic [6:0] row = enables();
        if (unknown(row)) return 1'b0;
        if (state == OFF) return row == ROW_OFF;
        return state_of(row) == state;
    endfunction

    function automatic int sign(int value);
        return value > 0 ? 1 : value < 0 ? -1 : 0;
    endfunction

    function automatic string target_text(int state);
        if (state == NONE) return "none";
        return $sformatf("%0d", state);
    endfunction

    function automatic string row_text(logic [6:0] row);
        return $sformatf("bias_en %b branch_b_en %b unit_en %b unit_1_low %b",
                         row[6], row[5], row[4:1], row[0]);
    endfunction

    // LEVEL TABLE
    // Each fault of the table counts as a failure, and a faulty table leaves out the checks through it.
    int    output_cdbm [STATES];
    bit    table_ok = 1'b0;
    string table_path;

    task automatic read_table();
        int    file;
        int    line_number = 0;
        int    fields;
        int    state;
        int    value;
        int    errors = 0;
        bit    seen [STATES];
        string line;
        string extra;

        if (!$value$plusargs("levels=%s", table_path)) table_path = "rtl/hq_ladder_levels.txt";
        file = $fopen(table_path, "r");
        if (file == 0) begin
            fail($sformatf("level table %s can't be opened", table_path));
            return;
        end

        foreach (seen[index]) seen[index] = 1'b0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() > 0 && line[0] == "#") continue;
            if ($sscanf(line, "%s", extra) != 1) continue;

            fields = $sscanf(line, "%d %d %s", state, value, extra);
            if (fields != 2) begin
                errors++;
                fail($sformatf("level table %s line %0d is garbled", table_path, line_number));
            end else if (state < 0 || state >= STATES) begin
                errors++;
                fail($sformatf("level table %s line %0d names state %0d, outside 0 to %0d",
                               table_path, line_number, state, STATES - 1));
            end else if (seen[state]) begin
                errors++;
                fail($sformatf("level table %s line %0d repeats state %0d", table_path, line_number, state));
            end else begin
                seen[state]        = 1'b1;
                output_cdbm[state] = value;
            end
        end
        $fclose(file);

        foreach (seen[index])
            if (!seen[index]) begin
                errors++;
                fail($sformatf("level table %s has no state %0d", table_path, index));
            end

        // The ramp is judged by the direction of the output, so each level must give more than the one below.
        if (errors == 0)
            for (int index = 1; index < STATES; index++)
                if (output_cdbm[index] <= output_cdbm[index - 1]) begin
                    errors++;
                    fail($sformatf("level table %s gives state %0d no more output than state %0d",
                                   table_path, index, index - 1));
                end

        table_ok = errors == 0;
    endtask

    // CHECKS
    // Every check samples the outputs at the rising edge, before the edge updates them. The target
    // that the outputs follow is the request held by the input register. There is none until the
    // third edge after the reset is released, because the reset is released on the second edge. The
    // ramp takes none for off, and ready must stay low.
    int   released = 0;
    int   target_history [4] = '{NONE, NONE, NONE, NONE};
    int   previous_state     = OFF;
    bit   previous_bias      = 1'b0;
    bit   previous_units     = 1'b0;
    bit   previous_known     = 1'b1;
    int   bias_clocks        = 0;
    int   last_change        = NEVER;
    int   last_load          = NEVER;
    int   hold               = 0;
    int   step_held          = 0;  // least clocks that the last move holds

    always @(posedge clk) begin : check
        logic [6:0] row;
        int         state;
        bit         bias;
        bit         units;
        int         expected_state;
        bit         expected_bias;
        bit         expected_ready;
        int         decided;
        int         shown;
        int         delta;
        int         toward;
        int         next;

        clock++;
        row      = enables();
        released = rst_n === 1'b1 ? released + 1 : 0;

        for (int index = 3; index > 0; index--) target_history[index] = target_history[index - 1];
        target_history[0] = released < 3 ? NONE : tx_en ? int'(level) + 1 : OFF;
        if (unknown({tx_en, level})) fail("stimulus drives an unknown input");

        // Unknown outputs
        if (unknown({row, ready})) begin
            fail($sformatf("unknown output: %s ready %b", row_text(row), ready));
            previous_known = 1'b0;
            disable check;
        end

        // In reset
        if (released == 0) begin
            if (row !== ROW_OFF || ready !== 1'b0)
                fail($sformatf("in reset the outputs stand at %s ready %b", row_text(row), ready));
            previous_state = OFF;
            previous_bias  = 1'b0;
            previous_units = 1'b0;
            previous_known = 1'b1;
            bias_clocks    = 0;
            last_change    = NEVER;
            last_load      = NEVER;
            disable check;
        end

        // One row of the level table
        state = state_of(row);
        if (state < 0) begin
            fail($sformatf("enables %s are no row of the level table", row_text(row)));
            previous_known = 1'b0;
            disable check;
        end
        bias  = row[6];
        units = row[5:0] != 6'b0;

        if (previous_known) begin
            // One level per ramp step, no unit inside the bias wait, the bias last off
            if (state - previous_state > 1 || previous_state - state > 1)
                fail($sformatf("level moved from state %0d to %0d in one clock", previous_state, state));
            if (state != previous_state && clock - last_change < step_held)
                fail($sformatf("level moved %0d clocks after the last move, which should hold %0d",
                               clock - last_change, step_held));
            if (units && bias_clocks < bias_wait)
                fail($sformatf("unit enabled after %0d clocks of bias_en, BIAS_WAIT is %0d",
                               bias_clocks, bias_wait));
            if (previous_bias && !bias && previous_units)
                fail("bias_en fell on the clock that a unit enable fell");

            // The ramp's timing
            // A move shown at this edge was made two edges ago, against the request held one edge
            // before that. Each move loads a hold of RAMP_STEP, and the bias coming on one of BIAS_WAIT.
            // The bias drops on the clock after the last unit, whatever the hold.
            decided        = target_history[3] == NONE ? OFF : target_history[3];
            expected_state = previous_state;
            expected_bias  = previous_bias;
            if (!previous_bias) begin
                if (decided != OFF && clock - last_load >= hold) expected_bias = 1'b1;
            end else if (previous_state == OFF && decided == OFF) begin
                expected_bias = 1'b0;
            end else if (clock - last_load >= hold) begin
                if (previous_state < decided)      expected_state = previous_state + 1;
                else if (previous_state > decided) expected_state = previous_state - 1;
            end
            if (state != expected_state || bias != expected_bias)
                fail($sformatf("state %0d with bias_en %b where the ramp gives state %0d with bias_en %b, target state %0d",
                               state, bias, expected_state, expected_bias, decided));

            // Output through the model's table
            if (table_ok && state != previous_state) begin
                delta  = output_cdbm[state] - output_cdbm[previous_state];
                toward = output_cdbm[decided] - output_cdbm[previous_state];
                next   = previous_state + sign(toward);
                if (toward == 0 || sign(delta) != sign(toward))
                    fail($sformatf("output moved from %0d to %0d cdBm, away from the target's %0d cdBm",
                                   output_cdbm[previous_state], output_cdbm[state], output_cdbm[decided]));
                else if (delta * sign(delta) > (output_cdbm[next] - output_cdbm[previous_state]) * sign(toward))
                    fail($sformatf("output moved from %0d to %0d cdBm, more than one level",
                                   output_cdbm[previous_state], output_cdbm[state]));
            end
        end

        // Ready
        // ready is registered beside the enables from the ramp's state and the request held with it,
        // so it answers for the request taken two edges back.
        shown = target_history[2];
        if (shown == NONE)     expected_ready = 1'b0;
        else if (shown == OFF) expected_ready = state == OFF && !bias;
        else                   expected_ready = state == shown;
        if (ready !== expected_ready)
            fail($sformatf("ready %b at state %0d with bias_en %b, target state %s",
                           ready, state, bias, target_text(shown)));

        if (state != previous_state) begin
            last_change = clock;
            last_load   = clock;
            hold        = previous_state == OFF && state == 1 ? first_step : ramp_step;
            step_held   = hold;
        end
        if (bias && !previous_bias) begin
            last_load = clock;
            hold      = bias_wait;
        end
        bias_clocks    = bias ? bias_clocks + 1 : 0;
        previous_state = state;
        previous_bias  = bias;
        previous_units = units;
        previous_known = 1'b1;
    end

    // STIMULUS
    task automatic apply(bit enable, int target_level);
        @(negedge clk);
        tx_en = enable;
        level = 2'(target_level);
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_state(int state, string what);
        for (int waited = 0; !at_state(state); waited++) begin
            if (waited > bias_wait + first_step + STATES * ramp_step + 10) begin
                fail($sformatf("%s: state %0d not reached", what, state));
                return;
            end
            @(posedge clk);
        end
    endtask

    task automatic wait_enables(logic [6:0] row, string what);
        for (int waited = 0; enables() !== row; waited++) begin
            if (waited > bias_wait + first_step + 2 * STATES * ramp_step + 10) begin
                fail($sformatf("%s: enables never stood at %s", what, row_text(row)));
                return;
            end
            @(posedge clk);
        end
    endtask

    task automatic settle(string what);
        for (int waited = 0; ready !== 1'b1; waited++) begin
            if (waited > bias_wait + first_step + 2 * STATES * ramp_step + 10) begin
                fail($sformatf("%s: ready never rose", what));
                return;
            end
            @(posedge clk);
        end
        clocks(bias_wait + first_step + ramp_step + 2);
    endtask

    // Called at the edge that registers a request, and counts the clocks after it until the outputs
    // stand at the target.
    task automatic arrive(int to, int expected, string what);
        int taken = 0;

        forever begin
            @(posedge clk);
            if (at_state(to)) break;
            taken++;
            if (taken > expected + 4 * ramp_step + first_step + bias_wait) begin
                fail($sformatf("%s: state %0d not reached", what, to));
                return;
            end
        end
        if (taken != expected)
            fail($sformatf("%s: state %0d reached %0d clocks after the request was registered, expected %0d",
                           what, to, taken, expected));
    endtask

    // A request from a settled output reaches its target a fixed number of clocks after the edge that
    // registers it: two for the ramp's register and the output register, the bias wait when the bias
    // was off, the first unit's longer step when it leaves level 0 from off, a ramp step for each
    // further level, and on the way to off one clock more for the bias.
    task automatic request(bit enable, int target_level, string what);
        int from;
        int to;
        int expected;

        settle(what);
        from = state_of(enables());
        to   = enable ? target_level + 1 : OFF;
        if (from < 0 || to == from) begin
            apply(enable, target_level);
            return;
        end
        if (from == OFF)     expected = 2 + bias_wait + (to > 1 ? first_step + (to - 2) * ramp_step : 0);
        else if (to == OFF)  expected = 3 + (from - 1) * ramp_step;
        else if (to > from)  expected = 2 + (to - from - 1) * ramp_step;
        else                 expected = 2 + (from - to - 1) * ramp_step;

        apply(enable, target_level);
        @(posedge clk);
        arrive(to, expected, what);
    endtask

    task automatic finish_run();
        if (finished) return;
        finished = 1'b1;
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        tx_en = 1'b0;
        level = 2'd0;
        #0 rst_n = 1'b0;
        bias_wait  = dut.BIAS_WAIT;
        first_step = dut.FIRST_STEP;
        ramp_step  = dut.RAMP_STEP;
        read_table();

        // POWER-UP AND RESET RELEASE
        clocks(5);
        @(negedge clk) rst_n = 1'b1;
        settle("reset release");
        if (!at_state(OFF)) fail("outputs not off after the reset release");

        // EACH TARGET FROM OFF
        for (int target = 0; target < 4; target++) begin
            request(1'b1, target, $sformatf("level %0d from off", target));
            request(1'b0, target, $sformatf("off from level %0d", target));
        end

        // TARGET CHANGES WHILE STEADY
        request(1'b1, 2, "level 2 from off");
        request(1'b1, 1, "level 1 from steady level 2");
        request(1'b1, 3, "level 3 from steady level 1");
        request(1'b1, 0, "level 0 from steady level 3");
        request(1'b1, 3, "level 3 from steady level 0");
        request(1'b1, 2, "level 2 from steady level 3");
        request(1'b0, 2, "off from steady level 2");

        // NEW TARGET DURING A RAMP UP
        settle("ramp up, higher target");
        apply(1'b1, 1);
        wait_state(1, "ramp up to level 1");
        apply(1'b1, 3);
        settle("ramp up, higher target");
        request(1'b0, 3, "off after the higher target");

        settle("ramp up, reversed");
        apply(1'b1, 3);
        wait_state(2, "ramp up to level 3");
        apply(1'b1, 0);
        settle("ramp up, reversed");
        request(1'b1, 3, "level 3 from the reversed ramp");

        // NEW TARGET DURING A RAMP DOWN
        settle("ramp down, lower target");
        apply(1'b1, 1);
        wait_state(3, "ramp down through level 2");
        apply(1'b1, 0);
        settle("ramp down, lower target");
        request(1'b1, 3, "level 3 from the lower target");

        settle("ramp down, reversed");
        apply(1'b1, 0);
        wait_state(3, "ramp down to level 0");
        apply(1'b1, 3);
        settle("ramp down, reversed");

        settle("ramp down, one clock after a move");
        apply(1'b1, 0);
        wait_state(3, "ramp down to level 0");
        apply(1'b1, 2);
        clocks(1);
        apply(1'b1, 1);
        settle("ramp down, one clock after a move");
        request(1'b0, 1, "off after the ramp down");

        // TX_EN FALLING DURING THE BIAS WAIT
        settle("tx_en falling in the bias wait");
        apply(1'b1, 2);
        wait_enables(7'b1_0_0000_0, "bias wait");
        clocks(1);
        apply(1'b0, 2);
        settle("tx_en falling in the bias wait");

        // A request of one clock still runs the whole bias wait before the bias drops.
        apply(1'b1, 3);
        apply(1'b0, 3);
        settle("tx_en high for one clock");

        // TX_EN FALLING DURING A RAMP UP
        apply(1'b1, 3);
        wait_state(2, "ramp up before tx_en falls");
        apply(1'b0, 3);
        settle("tx_en falling during a ramp up");

        // TX_EN RISING AGAIN DURING A RAMP DOWN
        request(1'b1, 3, "level 3 before the ramp down");
        apply(1'b0, 3);
        wait_state(2, "ramp down before tx_en rises");
        apply(1'b1, 2);
        settle("tx_en rising during a ramp down");

        // The bias is still on after the last unit has gone, so the ramp up needs no new bias wait.
        request(1'b1, 0, "level 0 before the bias hold");
        apply(1'b0, 0);
        wait_enables(7'b1_0_0000_0, "bias hold");
        apply(1'b1, 1);
        settle("tx_en rising while the bias holds");
        request(1'b0, 1, "off after the bias hold");

        // RESET DURING A RAMP
        settle("reset during a ramp");
        apply(1'b1, 3);
        wait_state(3, "ramp up before the reset");
        @(negedge clk);
        #(HALF_PERIOD_NS / 3) rst_n = 1'b0;
        #1 if (enables() !== ROW_OFF || ready !== 1'b0)
            fail($sformatf("reset asserted, outputs still at %s ready %b", row_text(enables()), ready));
        clocks(3);
        @(negedge clk) rst_n = 1'b1;
        clocks(3);
        arrive(4, 2 + bias_wait + first_step + 2 * ramp_step, "level 3 held through the reset");
        request(1'b0, 3, "off after the reset");

        clocks(10);
        finish_run();
    end

    initial begin
        #(2 * HALF_PERIOD_NS * RUN_CLOCKS);
        fail("run did not end in time");
        finish_run();
    end

endmodule
