// Reset test of the level controller: every output known at each clock edge, and 0 in reset.
`timescale 1ns / 1ps

module hq_ladder_reset_tb;

    localparam real HALF_PERIOD_NS = 15.625;
    localparam int  FIRST_CLOCKS   = 300;
    localparam int  SECOND_CLOCKS  = 200;
    localparam int  RESET_CLOCKS   = 6;
    localparam int  WAIT_CLOCKS    = 200;
    localparam int  RUN_CLOCKS     = 5000;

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

    int     unknown_outputs = 0;
    int     clock           = 0;
    bit     finished        = 1'b0;
    integer seed            = 14;

    // Icarus's $isunknown misreads some concatenations, so an X or Z is found by the reduction instead.
    function automatic bit unknown(logic [3:0] value);
        return ^value === 1'bx;
    endfunction

    function automatic void check_port(string name, logic [3:0] value, string shown, string where);
        if (unknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN clock %0d %s: %s %s", clock, where, name, shown);
        end else if (rst_n === 1'b0 && value != 4'd0) begin
            unknown_outputs++;
            $display("NONZERO IN RESET clock %0d %s: %s %s", clock, where, name, shown);
        end
    endfunction

    function automatic void check_outputs(string where);
        check_port("bias_en", {3'b000, bias_en}, $sformatf("%b", bias_en), where);
        check_port("branch_b_en", {3'b000, branch_b_en}, $sformatf("%b", branch_b_en), where);
        check_port("unit_en", unit_en, $sformatf("%b", unit_en), where);
        check_port("unit_1_low", {3'b000, unit_1_low}, $sformatf("%b", unit_1_low), where);
        check_port("ready", {3'b000, ready}, $sformatf("%b", ready), where);
    endfunction

    // CHECKS
    // Both clock edges, from the first one on
    always @(clk) begin
        if (clk) clock++;
        check_outputs(clk ? "rising edge" : "falling edge");
    end

    // STIMULUS
    // Requests of random level and length from a fixed seed, long enough for whole ramps
    task automatic requests(int count);
        int hold;

        for (int done = 0; done < count; done += hold) begin
            hold = 1 + ($unsigned($random(seed)) % 40);
            @(negedge clk);
            tx_en = ($unsigned($random(seed)) % 4) != 0;
            level = 2'($unsigned($random(seed)) % 4);
            repeat (hold - 1) @(negedge clk);
        end
    endtask

    task automatic wait_for(string what, bit done_when_level_2);
        for (int waited = 0; done_when_level_2 ? unit_en !== 4'b0011 : bias_en !== 1'b0; waited++) begin
            if (waited > WAIT_CLOCKS) begin
                unknown_outputs++;
                $display("STUCK clock %0d: %s never came", clock, what);
                return;
            end
            @(negedge clk);
        end
    endtask

    task automatic finish_run();
        if (finished) return;
        finished = 1'b1;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        // A request stands through the first reset, which must still hold every output at 0. The
        // reset falls from X at time 0 only after every process has started, so that the flops see
        // its edge whatever order the simulator starts them in. A reset low from its declaration has
        // no edge, and the outputs would stay X until the first clock.
        tx_en = 1'b1;
        level = 2'd3;
        #0 rst_n = 1'b0;

        // FIRST RESET AND RELEASE
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;
        requests(FIRST_CLOCKS);

        // SECOND RESET DURING A RAMP
        @(negedge clk);
        tx_en = 1'b0;
        wait_for("the bias off", 1'b0);
        tx_en = 1'b1;
        level = 2'd3;
        wait_for("level 2 on the ramp to level 3", 1'b1);
        #(HALF_PERIOD_NS / 3) rst_n = 1'b0;
        #1 check_outputs("1 ns after the reset");
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;
        requests(SECOND_CLOCKS);

        @(negedge clk);
        finish_run();
    end

    initial begin
        #(2 * HALF_PERIOD_NS * RUN_CLOCKS);
        unknown_outputs++;
        $display("STUCK clock %0d: run did not end in time", clock);
        finish_run();
    end

endmodule
