module distamp_seq (
    input  logic clk,
    input  logic pd,
    input  logic gain_lo,
    input  logic lp,
    output logic bias_en,
    output logic cas_pre,
    output logic cas_en,
    output logic steer_en,
    output logic lp_en,
    output logic ready
);

    // cycles spent in each step, at the 100 MHz bench clock
    localparam int PRECHARGE_CYCLES = 2;
    localparam int SETTLE_CYCLES    = 1;

    localparam int MOST_CYCLES = PRECHARGE_CYCLES > SETTLE_CYCLES ? PRECHARGE_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_WIDTH = MOST_CYCLES > 1 ? $clog2(MOST_CYCLES) : 1;

    // state bits are the outputs and a settle flag: {settle, ready, cas_pre, cas_en, bias_en}
    // cas_en leads cas_pre by a cycle at wake-up, because two flops clocked on one edge would let
    // cas_pre rise some tens of picoseconds before cas_en. pd resets both flops at once, so on
    // transistors cas_pre can stay high some tens of picoseconds after cas_en falls. cascode_bias
    // feeds its precharge boost only while cas_en is high, which makes that overlap harmless.
    // bias_en rises with cas_en, because vgb is held in power-down and the precharge waits a cycle.
    localparam logic [4:0] IDLE      = 5'b00000;
    localparam logic [4:0] ENABLE    = 5'b00011;
    localparam logic [4:0] PRECHARGE = 5'b00111;
    localparam logic [4:0] SETTLE    = 5'b10011;
    localparam logic [4:0] READY     = 5'b01011;

    logic gated_clk;
    logic sync_first, sync_second;
    logic [4:0] state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    // clock gate
    // pd drives the inverted input, so while pd is high the gate is held off and
    // its internal nodes stay still however the clock toggles.
    sky130_fd_sc_hd__and2b_1 clock_gate (
        .A_N(pd),
        .B  (clk),
        .X  (gated_clk)
    );

    // pd release synchronizer
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // next state
    always_comb begin
        state_next = state;
        count_next = count + 1'b1;

        case (state)
            IDLE: begin
                count_next = '0;
                if (sync_second) state_next = ENABLE;
            end

            ENABLE: begin
                state_next = PRECHARGE;
                count_next = '0;
            end

            PRECHARGE:
                if (count == COUNT_WIDTH'(PRECHARGE_CYCLES - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end

            SETTLE:
                if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                    state_next = READY;
                    count_next = '0;
                end

            READY:
                count_next = '0;

            default: begin
                state_next = IDLE;
                count_next = '0;
            end
        endcase
    end

    // mode register
    // the pins are taken on the edge that leaves IDLE, the one that raises bias_en and cas_en, so
    // the steering cascodes are on before the vcas precharge starts and vsteer charges with vcas.
    // a pin that changes later acts at the next wake-up.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            steer_en <= 1'b0;
            lp_en    <= 1'b0;
        end else if (state == IDLE && sync_second) begin
            steer_en <= gain_lo;
            lp_en    <= lp;
        end
    end

    // state and count registers
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    assign bias_en = state[0];
    assign cas_en  = state[1];
    assign cas_pre = state[2];
    assign ready   = state[3];

endmodule
