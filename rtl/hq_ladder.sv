// Level controller of the power ladder, stepping the enables one level at a time.
`timescale 1ns / 1ps

module hq_ladder #(
    parameter int BIAS_WAIT  = 6,  // clocks from bias_en to the first unit
    parameter int FIRST_STEP = 7,  // clocks that the first unit holds level 0
    parameter int RAMP_STEP  = 4   // clocks that each later level holds
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_en,
    input  logic [1:0] level,
    output logic       bias_en,
    output logic       branch_b_en,
    output logic [3:0] unit_en,
    output logic       unit_1_low,
    output logic       ready
);

    localparam int LONGEST    = BIAS_WAIT > FIRST_STEP ? BIAS_WAIT : FIRST_STEP;
    localparam int TIMER_BITS = $clog2((LONGEST > RAMP_STEP ? LONGEST : RAMP_STEP) + 1);

    // The output state counts off as 0 and levels 0 to 3 as 1 to 4.
    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] TOP = 3'd4;

    // RESET
    // Asserted at once, released on the second clock edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // INPUTS
    // request_taken holds ready low until the first request after reset is registered, because the
    // reset value of request is no request of the transceiver's.
    logic       request;
    logic [1:0] request_level;
    logic       request_taken;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            request       <= 1'b0;
            request_level <= 2'd0;
            request_taken <= 1'b0;
        end else begin
            request       <= tx_en;
            request_level <= level;
            request_taken <= 1'b1;
        end

    // RAMP
    // The first unit comes on at level 0 from an off unit, whose quarter bias copy charges the unit's
    // gate network from vss. It takes 120 to 170 ns to come within 0.2 dB, so level 0 holds longer
    // on the way up from off than any later step.
    logic [2:0]            state;
    logic [2:0]            goal;
    logic                  bias_on;
    logic [TIMER_BITS-1:0] timer;

    assign goal = request ? {1'b0, request_level} + 3'd1 : OFF;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state   <= OFF;
            bias_on <= 1'b0;
            timer   <= '0;
        end else begin
            if (timer != 0)
                timer <= timer - 1'b1;

            if (!bias_on) begin
                if (request && timer == 0) begin
                    bias_on <= 1'b1;
                    timer   <= TIMER_BITS'(BIAS_WAIT - 1);
                end
            end else if (state == OFF && !request) begin
                bias_on <= 1'b0;
            end else if (timer == 0 && state != goal) begin
                state <= state < goal ? state + 1'b1 : state - 1'b1;
                timer <= state == OFF ? TIMER_BITS'(FIRST_STEP - 1) : TIMER_BITS'(RAMP_STEP - 1);
            end
        end

    // ENABLES
    // Decoded into registers, so that no output glitches while the state changes.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bias_en     <= 1'b0;
            branch_b_en <= 1'b0;
            unit_en     <= 4'b0000;
            unit_1_low  <= 1'b0;
            ready       <= 1'b0;
        end else begin
            bias_en     <= bias_on;
            branch_b_en <= state == TOP;
            unit_1_low  <= state == 3'd1;
            ready       <= request_taken && (request ? state == goal : !bias_on && state == OFF);
            case (state)
                3'd1, 3'd2: unit_en <= 4'b0001;
                3'd3:       unit_en <= 4'b0011;
                3'd4:       unit_en <= 4'b1111;
                default:    unit_en <= 4'b0000;
            endcase
        end

endmodule
