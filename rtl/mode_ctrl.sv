// Mode controller of witness-pulse: synchronises the requests, gates the duty-cycled mode and sequences the test mode.
module mode_ctrl #(
    parameter int SETTLE_CYCLES = 64,  // detector bias and filters, 1.28 us at 50 MHz
    parameter int ATTACH_CYCLES = 16,  // switch charge on test_in and rf_in, 0.32 us at 50 MHz
    parameter int CORE_SETTLE_CYCLES = SETTLE_CYCLES  // core bias before duty, 1.28 us at 50 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic lna_en,
    input  logic test_req,
    input  logic duty_req,
    output logic core_en,
    output logic det_en,
    output logic att_en,
    output logic test_ready,
    output logic duty
);

    // SYNCHRONISERS
    logic [1:0] lna_sync;
    logic [1:0] test_sync;
    logic [1:0] duty_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lna_sync  <= 2'b00;
            test_sync <= 2'b00;
            duty_sync <= 2'b00;
        end else begin
            lna_sync  <= {lna_sync[0], lna_en};
            test_sync <= {test_sync[0], test_req};
            duty_sync <= {duty_sync[0], duty_req};
        end
    end

    wire lna_on = lna_sync[1];
    wire test_on = test_sync[1];
    wire duty_on = duty_sync[1];

    // TEST SEQUENCER
    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        ATTACH,
        READY,
        RELEASE
    } state_t;

    localparam int COUNT_BITS = $clog2((SETTLE_CYCLES > ATTACH_CYCLES ? SETTLE_CYCLES : ATTACH_CYCLES) + 1);

    state_t state;
    state_t state_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            IDLE: begin
                // A request taken while duty is high waits here one cycle
                // for duty to fall, so slot no longer gates the core current
                // when det_en rises.
                if (test_on && !duty) begin
                    state_next = SETTLE;
                    count_next = '0;
                end
            end
            SETTLE: begin
                if (!test_on) begin
                    state_next = RELEASE;
                end else if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                    state_next = ATTACH;
                    count_next = '0;
                end else begin
                    count_next = count + 1'b1;
                end
            end
            ATTACH: begin
                if (!test_on) begin
                    state_next = RELEASE;
                end else if (count == COUNT_BITS'(ATTACH_CYCLES - 1)) begin
                    state_next = READY;
                end else begin
                    count_next = count + 1'b1;
                end
            end
            READY: begin
                if (!test_on) state_next = RELEASE;
            end
            RELEASE: begin
                // a request during release restarts the settling count with det_en still high
                if (test_on) begin
                    state_next = SETTLE;
                    count_next = '0;
                end else begin
                    state_next = IDLE;
                end
            end
            default: state_next = IDLE;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // CORE SETTLING
    // The count clears one edge after core_en falls, so core_settled also
    // needs core_en high. Without it, duty could rise in the first cycle
    // after a break of core_en.
    localparam int CORE_BITS = $clog2(CORE_SETTLE_CYCLES);

    logic [CORE_BITS-1:0] core_cycles;  // held at CORE_SETTLE_CYCLES - 1

    wire core_settled = core_en && core_cycles == CORE_BITS'(CORE_SETTLE_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            core_cycles <= '0;
        end else if (!core_en) begin
            core_cycles <= '0;
        end else if (!core_settled) begin
            core_cycles <= core_cycles + 1'b1;
        end
    end

    // REGISTERED OUTPUTS
    // duty follows the present state, so it rises one cycle after det_en
    // falls, as it falls one cycle before det_en rises. test_on holds core_en
    // high in the cycle in which a request waits for duty to fall.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            core_en    <= 1'b0;
            det_en     <= 1'b0;
            att_en     <= 1'b0;
            test_ready <= 1'b0;
            duty       <= 1'b0;
        end else begin
            core_en    <= lna_on || test_on || state_next != IDLE;
            det_en     <= state_next != IDLE;
            att_en     <= state_next == ATTACH || state_next == READY;
            test_ready <= state_next == READY;
            duty       <= duty_on && lna_on && !test_on && state == IDLE && core_settled;
        end
    end

endmodule
