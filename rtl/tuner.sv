// successive-approximation controller of the master-slave tuning loop
module tuner (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tune,
    input  logic       auto,
    input  logic       pd,
    input  logic [3:0] trim,
    input  logic       comp,
    output logic [3:0] code,
    output logic [3:0] master_code,
    output logic       reset,
    output logic       chop,
    output logic       zero,
    output logic       strobe,
    output logic       rest,
    output logic       done
);

    // periods of the 40 MHz reference
    localparam int WAIT = 240;
    localparam int ZEROING = 16;
    localparam int WINDOW = 8;
    localparam int TRIAL = ZEROING + WINDOW + 1;
    localparam logic [3:0] DEFAULT_CODE = 4'd6;

    typedef enum logic [1:0] {IDLE, SETTLE, TRIALS} state_t;

    state_t     state;
    logic [7:0] count;
    logic [1:0] bit_index;
    logic [3:0] result;
    logic [3:0] tuned;
    logic       auto_held;

    // reset synchroniser
    // rst_n clears every register at once and is released on a clock edge.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // power-down synchroniser
    // pd sets it at once, because the datasheet stops clk while pd is high, and its fall is taken
    // on clock edges.
    logic [1:0] pd_sync;
    logic       pd_set;
    logic       powered_down;

    assign pd_set = pd || !rst_n;

    always_ff @(posedge clk or posedge pd_set)
        if (pd_set) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], 1'b0};

    assign powered_down = pd_sync[1];

    // tune and auto synchronisers
    // rst_n releases them at once, so they hold their pins' levels by the time the reset synchroniser
    // lets the sequence run, and tune resets high so that a pin held high through reset makes no edge.
    logic [2:0] tune_sync;
    logic [1:0] auto_sync;
    logic       tune_edge;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tune_sync <= 3'b111;
            auto_sync <= 2'b00;
        end else begin
            tune_sync <= {tune_sync[1:0], tune};
            auto_sync <= {auto_sync[0], auto};
        end

    assign tune_edge = tune_sync[1] && !tune_sync[2];

    // trial decision
    // A high comparator means the master's capacitance is too small, so the trial bit stays.
    logic [3:0] trial_bit;
    logic [3:0] kept;

    assign trial_bit = 4'b0001 << bit_index;
    assign kept = comp ? result | trial_bit : result;

    // bias up for the whole wait since pd last fell
    logic awake;

    assign awake = !powered_down && count == 8'(WAIT - 1);

    // sequence
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= 2'd3;
            result <= '0;
            tuned <= DEFAULT_CODE;
            auto_held <= 1'b1;
            master_code <= '0;
            reset <= 1'b1;
            chop <= 1'b0;
            zero <= 1'b1;
            strobe <= 1'b0;
            rest <= 1'b1;
            done <= 1'b0;
        end else begin
            case (state)
                // auto_held follows auto only between runs, so the banks never see a code change during a run
                IDLE: begin
                    // Between runs the counter times the bias's wake after pd falls, so that a tune edge that
                    // comes as pd falls still waits for the bias.
                    if (powered_down)                count <= '0;
                    else if (count != 8'(WAIT - 1)) count <= count + 8'd1;

                    if (auto_sync[1] && (!done || tune_edge)) begin
                        // the first run after reset waits for the bias, a requested run starts once the bias is up
                        if (!done) begin
                            state <= SETTLE;
                            count <= '0;
                        end else if (awake) begin
                            state <= TRIALS;
                            count <= '0;
                        end else begin
                            state <= SETTLE;
                        end
                        bit_index <= 2'd3;
                        result <= '0;
                        master_code <= 4'b1000;
                        rest <= powered_down;
                        done <= 1'b0;
                    end else begin
                        auto_held <= auto_sync[1];
                    end
                end

                // the wait starts over while pd is high
                SETTLE: begin
                    rest <= powered_down;
                    if (powered_down) begin
                        count <= '0;
                    end else if (count == 8'(WAIT - 1)) begin
                        state <= TRIALS;
                        count <= '0;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                TRIALS: begin
                    // A run that pd interrupts starts over after the wait. No decision is taken, because the
                    // latch may have been strobed with its bias gone.
                    if (powered_down) begin
                        state <= SETTLE;
                        count <= '0;
                        bit_index <= 2'd3;
                        result <= '0;
                        master_code <= 4'b1000;
                        reset <= 1'b1;
                        chop <= 1'b0;
                        zero <= 1'b1;
                        strobe <= 1'b0;
                        rest <= 1'b1;
                    end else begin
                        count <= count + 8'd1;
                        reset <= count < 8'(ZEROING - 1) || count == 8'(TRIAL - 1);
                        zero <= count < 8'(ZEROING - 1) || count == 8'(TRIAL - 1);
                        chop <= count >= 8'(ZEROING + WINDOW / 2 - 1) && count < 8'(TRIAL - 1);
                        strobe <= count == 8'(ZEROING + WINDOW - 1);

                        // decision at the end of the strobe period
                        if (count == 8'(TRIAL - 1)) begin
                            count <= '0;
                            result <= kept;
                            if (bit_index == 2'd0) begin
                                state <= IDLE;
                                count <= 8'(WAIT - 1);
                                tuned <= kept;
                                master_code <= kept;
                                auto_held <= auto_sync[1];
                                rest <= 1'b1;
                                done <= 1'b1;
                            end else begin
                                bit_index <= bit_index - 2'd1;
                                master_code <= kept | trial_bit >> 1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // bank code
    // With auto low the trim pins reach the banks through one register, so a code change is glitch-free.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) code <= DEFAULT_CODE;
        else        code <= auto_held ? tuned : trim;

endmodule
