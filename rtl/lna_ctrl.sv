// Mode control of the LNA: takes the receiver's asynchronous gain-step request and sequences en, mute
// and the bypass switches so that the bypass is never closed around an unmuted amplifier and the signal
// path is never left open. To bypass, mute rises, then the bypass closes, then the amplifier powers down.
// To high gain, the amplifier powers up muted and waits settle cycles, then the bypass opens, then mute
// is released. Reset gives the muted bypass state and then runs the sequence to high gain.

`timescale 1ns / 1ps

module lna_ctrl #(
    parameter int unsigned UNMUTE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gain_step,
    input  logic [9:0] settle,
    output logic       en,
    output logic       mute,
    output logic       byp,
    output logic       byp_n,
    output logic       ready
);

    typedef enum logic [2:0] {
        RESET_BYPASS,
        BYPASS,
        TO_BYPASS_MUTE,
        TO_BYPASS_SWITCH,
        TO_HIGH_GAIN_ENABLE,
        TO_HIGH_GAIN_SWITCH,
        TO_HIGH_GAIN_UNMUTE,
        HIGH_GAIN
    } state_t;

    // reset: asserted at once, released on the clock
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // request synchroniser
    logic [1:0] request_sync;
    logic       request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) request_sync <= 2'b00;
        else          request_sync <= {request_sync[0], gain_step};

    assign request = request_sync[1];

    // sequencer
    state_t      state, state_next;
    logic [9:0]  count, count_next;

    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            RESET_BYPASS:
                state_next = TO_HIGH_GAIN_ENABLE;
            BYPASS:
                if (!request) state_next = TO_HIGH_GAIN_ENABLE;
            TO_BYPASS_MUTE:
                state_next = TO_BYPASS_SWITCH;
            TO_BYPASS_SWITCH:
                state_next = BYPASS;
            TO_HIGH_GAIN_ENABLE:
                if (count >= settle) begin
                    state_next = TO_HIGH_GAIN_SWITCH;
                    count_next = '0;
                end else begin
                    count_next = count + 10'd1;
                end
            TO_HIGH_GAIN_SWITCH:
                state_next = TO_HIGH_GAIN_UNMUTE;
            TO_HIGH_GAIN_UNMUTE:
                if (count == 10'(UNMUTE_CYCLES)) begin
                    state_next = HIGH_GAIN;
                    count_next = '0;
                end else begin
                    count_next = count + 10'd1;
                end
            HIGH_GAIN:
                if (request) state_next = TO_BYPASS_MUTE;
            default:
                state_next = RESET_BYPASS;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= RESET_BYPASS;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end

    // registered outputs, decoded from the next state
    logic en_next, mute_next, byp_next, ready_next;

    always_comb
        case (state_next)
            RESET_BYPASS:        {en_next, mute_next, byp_next, ready_next} = 4'b0110;
            BYPASS:              {en_next, mute_next, byp_next, ready_next} = 4'b0111;
            TO_BYPASS_MUTE:      {en_next, mute_next, byp_next, ready_next} = 4'b1100;
            TO_BYPASS_SWITCH:    {en_next, mute_next, byp_next, ready_next} = 4'b1110;
            TO_HIGH_GAIN_ENABLE: {en_next, mute_next, byp_next, ready_next} = 4'b1110;
            TO_HIGH_GAIN_SWITCH: {en_next, mute_next, byp_next, ready_next} = 4'b1100;
            TO_HIGH_GAIN_UNMUTE: {en_next, mute_next, byp_next, ready_next} = 4'b1000;
            HIGH_GAIN:           {en_next, mute_next, byp_next, ready_next} = 4'b1001;
            default:             {en_next, mute_next, byp_next, ready_next} = 4'b0110;
        endcase

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en    <= 1'b0;
            mute  <= 1'b1;
            byp   <= 1'b1;
            byp_n <= 1'b0;
            ready <= 1'b0;
        end else begin
            en    <= en_next;
            mute  <= mute_next;
            byp   <= byp_next;
            byp_n <= !byp_next;
            ready <= ready_next;
        end

endmodule
