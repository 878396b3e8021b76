// =============================================================================
// kw_ctrl.sv  --  start-up calibration, range and rotation control
// =============================================================================

`timescale 1ns / 1ps

module kw_ctrl #(
    parameter int BIAS_WAIT   = 64,  // clocks for the PTAT loop to settle
    parameter int STEP_CLOCKS = 10,  // 8 to settle, 2 for the synchroniser
    parameter int OPEN_WAIT   = 8,   // clocks after the input short opens
    parameter int FILTER      = 8,   // equal samples before a decision changes
    parameter int HYSTERESIS  = 1,   // LSB added on the side of the decision
    parameter int UNITS_COLD  = 6,   // compensation units for each range
    parameter int UNITS_MID   = 5,
    parameter int UNITS_HOT   = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp1,       // high while vbe1 is above vth1 (colder)
    input  logic       cmp2,       // high while vbe1 is above vth2
    input  logic       dem_step,
    input  logic       comp_off,
    output logic       cal,
    output logic [4:0] trim1,      // two's complement, -16 to +15
    output logic [4:0] trim2,
    output logic [2:0] comp_en,    // 4 units, fifth unit, sixth unit
    output logic [2:0] phase_sel,  // one-hot rotation phase
    output logic [1:0] range,      // 0 cold, 1 mid, 2 hot
    output logic [1:0] dem_phase,
    output logic       ready
);

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] cmp1_sync, cmp2_sync, step_sync, off_sync;
    logic       step_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp1_sync <= '0;
            cmp2_sync <= '0;
            step_sync <= '0;
            off_sync  <= '0;
            step_last <= 1'b0;
        end else begin
            cmp1_sync <= {cmp1_sync[0], cmp1};
            cmp2_sync <= {cmp2_sync[0], cmp2};
            step_sync <= {step_sync[0], dem_step};
            off_sync  <= {off_sync[0], comp_off};
            step_last <= step_sync[1];
        end
    end

    wire cmp1_now = cmp1_sync[1];
    wire cmp2_now = cmp2_sync[1];

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {BIAS, SEARCH, OPEN, RUN} state_t;

    state_t     state;
    logic [6:0] count;
    logic [2:0] bit_index;
    logic [4:0] code1, code2;     // offset binary, trim = code - 16
    logic       decision1, decision2;
    logic [3:0] disagree1, disagree2;
    logic       range_valid;

    wire step_done = count == 7'(STEP_CLOCKS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= BIAS;
            count     <= '0;
            bit_index <= 3'd4;
            code1     <= 5'd16;
            code2     <= 5'd16;
            decision1 <= 1'b0;
            decision2 <= 1'b0;
            disagree1 <= '0;
            disagree2 <= '0;
            range_valid <= 1'b0;
            ready     <= 1'b0;
        end else begin
            case (state)
                BIAS: begin
                    count <= count + 7'd1;
                    if (count == 7'(BIAS_WAIT - 1)) begin
                        state <= SEARCH;
                        count <= '0;
                        code1 <= 5'b10000;
                        code2 <= 5'b10000;
                    end
                end

                // A high output at the trial code means the code is too high.
                SEARCH: begin
                    count <= count + 7'd1;
                    if (step_done) begin
                        count <= '0;
                        if (cmp1_now) code1[bit_index] <= 1'b0;
                        if (cmp2_now) code2[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= OPEN;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            code1[bit_index - 3'd1] <= 1'b1;
                            code2[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                OPEN: begin
                    count <= count + 7'd1;
                    if (count == 7'(OPEN_WAIT - 1)) begin
                        state     <= RUN;
                        decision1 <= cmp1_now;
                        decision2 <= cmp2_now;
                    end
                end

                // The range register loads on the first clock in RUN, so
                // ready follows one clock later and never meets a stale code.
                RUN: begin
                    range_valid <= 1'b1;
                    ready       <= range_valid;

                    if (cmp1_now == decision1) begin
                        disagree1 <= '0;
                    end else if (disagree1 == 4'(FILTER - 1)) begin
                        decision1 <= cmp1_now;
                        disagree1 <= '0;
                    end else begin
                        disagree1 <= disagree1 + 4'd1;
                    end

                    if (cmp2_now == decision2) begin
                        disagree2 <= '0;
                    end else if (disagree2 == 4'(FILTER - 1)) begin
                        decision2 <= cmp2_now;
                        disagree2 <= '0;
                    end else begin
                        disagree2 <= disagree2 + 4'd1;
                    end
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Trim codes with hysteresis
    // -------------------------------------------------------------------------

    function automatic logic [4:0] with_hysteresis(input logic [4:0] code, input logic decision);
        if (decision) return code > 5'(31 - HYSTERESIS) ? 5'd31 : code + 5'(HYSTERESIS);
        return code < 5'(HYSTERESIS) ? 5'd0 : code - 5'(HYSTERESIS);
    endfunction

    logic [4:0] applied1, applied2;

    always_comb begin
        applied1 = code1;
        applied2 = code2;
        if (state == RUN) begin
            applied1 = with_hysteresis(code1, decision1);
            applied2 = with_hysteresis(code2, decision2);
        end
    end

    assign trim1 = {~applied1[4], applied1[3:0]};
    assign trim2 = {~applied2[4], applied2[3:0]};
    assign cal   = state == SEARCH;

    // -------------------------------------------------------------------------
    // Range and compensation units
    // -------------------------------------------------------------------------

    logic [1:0] range_next;
    logic [2:0] units;

    always_comb begin
        if (decision1)      range_next = 2'd0;
        else if (decision2) range_next = 2'd1;
        else                range_next = 2'd2;

        case (range)
            2'd0:    units = 3'(UNITS_COLD);
            2'd1:    units = 3'(UNITS_MID);
            default: units = 3'(UNITS_HOT);
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) range <= 2'd1;
        else if (state == RUN) range <= range_next;
    end

    assign comp_en = off_sync[1] ? 3'b000 : {units >= 3'd6, units >= 3'd5, units >= 3'd4};

    // -------------------------------------------------------------------------
    // Rotation phase
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dem_phase <= 2'd0;
        else if (step_sync[1] && !step_last) dem_phase <= dem_phase == 2'd2 ? 2'd0 : dem_phase + 2'd1;
    end

    assign phase_sel = 3'b001 << dem_phase;

endmodule
