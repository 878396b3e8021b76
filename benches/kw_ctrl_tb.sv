// =============================================================================
// kw_ctrl_tb.sv  --  self-checking testbench of the controller
// =============================================================================

`timescale 1ns / 1ps

module kw_ctrl_tb;

    // -------------------------------------------------------------------------
    // Controller settings
    // -------------------------------------------------------------------------

    localparam int  BIAS_WAIT   = 64;
    localparam int  STEP_CLOCKS = 10;
    localparam int  OPEN_WAIT   = 8;
    localparam int  FILTER      = 8;
    localparam int  HYSTERESIS  = 1;
    localparam int  UNITS_COLD  = 6;
    localparam int  UNITS_MID   = 5;
    localparam int  UNITS_HOT   = 4;
    localparam real CLOCK_NS    = 1000.0;

    // release of rst_n to the first clock that shows ready high
    localparam int  READY_CLOCK = BIAS_WAIT + 5 * STEP_CLOCKS + OPEN_WAIT + 2;

    // -------------------------------------------------------------------------
    // Q1 and comparator model, typical corner
    // -------------------------------------------------------------------------

    localparam real VBE_REF_MV     = 587.2;  // Q1's Vbe at TEMP_REF_C
    localparam real TEMP_REF_C     = 30.0;
    localparam real VBE_SLOPE_MV_K = 1.6;    // fall of Vbe with temperature
    localparam real LSB_MV         = 1.0;    // trim DAC step
    localparam real TEMP_VTH1_C    = 30.0;   // cold/mid threshold pin
    localparam real TEMP_VTH2_C    = 90.0;   // mid/hot threshold pin
    localparam real KICK_MV        = 300.0;  // ADC kick on vbe1, across both thresholds

    // Away from the thresholds by this much, a calibrated range must match
    // the temperature alone (two LSB of code and one of hysteresis are 1.9 K).
    localparam real MARGIN_K       = 2.0;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       dem_step = 1'b0;
    logic       comp_off = 1'b0;
    logic       cmp1, cmp2;
    wire        cal, ready;
    wire  [4:0] trim1, trim2;
    wire  [2:0] comp_en, phase_sel;
    wire  [1:0] range, dem_phase;

    kw_ctrl #(
        .BIAS_WAIT  (BIAS_WAIT),
        .STEP_CLOCKS(STEP_CLOCKS),
        .OPEN_WAIT  (OPEN_WAIT),
        .FILTER     (FILTER),
        .HYSTERESIS (HYSTERESIS),
        .UNITS_COLD (UNITS_COLD),
        .UNITS_MID  (UNITS_MID),
        .UNITS_HOT  (UNITS_HOT)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp1     (cmp1),
        .cmp2     (cmp2),
        .dem_step (dem_step),
        .comp_off (comp_off),
        .cal      (cal),
        .trim1    (trim1),
        .trim2    (trim2),
        .comp_en  (comp_en),
        .phase_sel(phase_sel),
        .range    (range),
        .dem_phase(dem_phase),
        .ready    (ready)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Analog model
    // -------------------------------------------------------------------------

    real temp_c     = 27.0;
    real kick_mv    = 0.0;
    real offset1_mv = 0.0;
    real offset2_mv = 0.0;

    function automatic real vbe1_mv(input real temp);
        return VBE_REF_MV - VBE_SLOPE_MV_K * (temp - TEMP_REF_C);
    endfunction

    function automatic real temp_of(input real vbe);
        return TEMP_REF_C + (VBE_REF_MV - vbe) / VBE_SLOPE_MV_K;
    endfunction

    function automatic int signed_trim(input logic [4:0] trim);
        return $signed(trim);
    endfunction

    // High while vbe1, plus offset and trim, is above the threshold. Under
    // cal the input is shorted to the threshold pin.
    function automatic logic compare(input real vbe, input real vth, input real offset, input int trim,
                                     input logic shorted);
        return (shorted ? 0.0 : vbe - vth) + offset + trim * LSB_MV > 0.0;
    endfunction

    assign cmp1 = compare(vbe1_mv(temp_c) + kick_mv, vbe1_mv(TEMP_VTH1_C), offset1_mv, signed_trim(trim1), cal);
    assign cmp2 = compare(vbe1_mv(temp_c) + kick_mv, vbe1_mv(TEMP_VTH2_C), offset2_mv, signed_trim(trim2), cal);

    // -------------------------------------------------------------------------
    // Expected values
    // -------------------------------------------------------------------------

    // highest offset-binary code at which the shorted comparator stays low
    function automatic int ideal_code(input real offset);
        real code;
        code = $floor(16.0 - offset / LSB_MV);
        if (code < 0.0)  return 0;
        if (code > 31.0) return 31;
        return $rtoi(code);
    endfunction

    function automatic int applied_code(input int code, input logic decision);
        int moved;
        moved = decision ? code + HYSTERESIS : code - HYSTERESIS;
        if (moved < 0)  return 0;
        if (moved > 31) return 31;
        return moved;
    endfunction

    function automatic int range_of(input logic colder1, input logic colder2);
        if (colder1) return 0;
        if (colder2) return 1;
        return 2;
    endfunction

    function automatic int nominal_range(input real temp);
        if (temp < TEMP_VTH1_C) return 0;
        if (temp < TEMP_VTH2_C) return 1;
        return 2;
    endfunction

    // 4 units, fifth unit, sixth unit
    function automatic logic [2:0] units_enabled(input int units);
        return {units >= 6, units >= 5, units >= 4};
    endfunction

    function automatic logic [2:0] enables_of(input int range_code);
        case (range_code)
            0:       return units_enabled(UNITS_COLD);
            1:       return units_enabled(UNITS_MID);
            default: return units_enabled(UNITS_HOT);
        endcase
    endfunction

    // temperature at which comparator's input, offset and code sum to margin
    function automatic real temp_at(input real margin, input real vth_temp, input real offset, input int code);
        return temp_of(vbe1_mv(vth_temp) - offset - (code - 16) * LSB_MV + margin);
    endfunction

    // -------------------------------------------------------------------------
    // Check counting
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input logic good, input string what);
        checks++;
        if (good !== 1'b1) begin
            failures++;
            $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // State of the present case
    // -------------------------------------------------------------------------

    int   found1, found2;        // codes at the end of the search
    logic decision1, decision2;  // expected decisions in RUN
    int   expected_range;

    task automatic check_run(input string where);
        check(ready === 1'b1 && cal === 1'b0, $sformatf("%s: ready %b, cal %b in RUN", where, ready, cal));
        check(range === 2'(expected_range), $sformatf("%s: range %0d, expected %0d", where, range, expected_range));
        check(comp_en === enables_of(expected_range),
              $sformatf("%s: comp_en %b, expected %b", where, comp_en, enables_of(expected_range)));
        check(trim1 === 5'(applied_code(found1, decision1) - 16),
              $sformatf("%s: trim1 %0d, found %0d, decision %b", where, signed_trim(trim1), found1 - 16, decision1));
        check(trim2 === 5'(applied_code(found2, decision2) - 16),
              $sformatf("%s: trim2 %0d, found %0d, decision %b", where, signed_trim(trim2), found2 - 16, decision2));
    endtask

    task automatic set_decisions(input int range_code);
        expected_range = range_code;
        decision1      = range_code == 0;
        decision2      = range_code <= 1;
    endtask

    // -------------------------------------------------------------------------
    // Reset and calibration
    // -------------------------------------------------------------------------

    task automatic calibrate(input real offset1, input real offset2, input real temp);
        int   cal_rise, cal_fall, ready_rise;
        logic [1:0] last_range;
        logic [9:0] searched;
        string where;

        where      = $sformatf("offsets %.1f and %.1f mV at %.1f C", offset1, offset2, temp);
        offset1_mv = offset1;
        offset2_mv = offset2;
        temp_c     = temp;
        kick_mv    = 0.0;
        comp_off   = 1'b0;
        dem_step   = 1'b0;

        // reset values, the reset asserted away from the clock edges
        #(CLOCK_NS / 4) rst_n = 1'b0;
        #1;
        check(ready === 1'b0 && cal === 1'b0 && range === 2'd1 && dem_phase === 2'd0,
              $sformatf("%s: under reset ready %b, cal %b, range %0d, dem_phase %0d", where, ready, cal, range, dem_phase));
        check(trim1 === 5'd0 && trim2 === 5'd0, $sformatf("%s: under reset trims %b and %b", where, trim1, trim2));
        clocks(3);
        rst_n = 1'b1;

        // bias wait, search, open short, range, then ready
        cal_rise   = 0;
        cal_fall   = 0;
        ready_rise = 0;
        last_range = range;
        searched   = 'x;
        for (int clock = 1; clock <= READY_CLOCK + 4 && ready_rise == 0; clock++) begin
            @(negedge clk);
            if (cal === 1'b1 && cal_rise == 0) cal_rise = clock;
            if (cal === 1'b0 && cal_rise != 0 && cal_fall == 0) begin
                cal_fall = clock;
                searched = {trim1, trim2};
            end
            if (ready === 1'b1) ready_rise = clock;
            else last_range = range;
        end

        check(cal_rise == BIAS_WAIT, $sformatf("%s: cal rose %0d clocks after reset", where, cal_rise));
        check(cal_fall - cal_rise == 5 * STEP_CLOCKS, $sformatf("%s: cal high for %0d clocks", where, cal_fall - cal_rise));
        check(ready_rise == READY_CLOCK, $sformatf("%s: ready rose %0d clocks after reset", where, ready_rise));

        // found codes
        found1 = signed_trim(searched[9:5]) + 16;
        found2 = signed_trim(searched[4:0]) + 16;
        check(!$isunknown(searched), $sformatf("%s: trims %b after the search", where, searched));
        check(found1 >= ideal_code(offset1) - 1 && found1 <= ideal_code(offset1) + 1,
              $sformatf("%s: code1 %0d, ideal %0d", where, found1, ideal_code(offset1)));
        check(found2 >= ideal_code(offset2) - 1 && found2 <= ideal_code(offset2) + 1,
              $sformatf("%s: code2 %0d, ideal %0d", where, found2, ideal_code(offset2)));

        // first decision, taken with the found codes before the hysteresis
        decision1 = compare(vbe1_mv(temp), vbe1_mv(TEMP_VTH1_C), offset1, found1 - 16, 1'b0);
        decision2 = compare(vbe1_mv(temp), vbe1_mv(TEMP_VTH2_C), offset2, found2 - 16, 1'b0);
        expected_range = range_of(decision1, decision2);
        $display("%s: trims %0d and %0d, range %0d", where, found1 - 16, found2 - 16, expected_range);
        check(last_range === 2'(expected_range),
              $sformatf("%s: range %0d on the clock before ready, expected %0d", where, last_range, expected_range));
        if (ideal_code(offset1) > 0 && ideal_code(offset1) < 31 && ideal_code(offset2) > 0 && ideal_code(offset2) < 31
            && (temp < TEMP_VTH1_C - MARGIN_K || temp > TEMP_VTH1_C + MARGIN_K)
            && (temp < TEMP_VTH2_C - MARGIN_K || temp > TEMP_VTH2_C + MARGIN_K))
            check(expected_range == nominal_range(temp),
                  $sformatf("%s: calibrated range %0d, temperature's range %0d", where, expected_range, nominal_range(temp)));

        // held decision
        for (int clock = 0; clock < 2 * FILTER; clock++) begin
            @(negedge clk);
            check_run(where);
        end
    endtask

    // -------------------------------------------------------------------------
    // Hysteresis
    // -------------------------------------------------------------------------

    // Moves the temperature to where comparator 1 or 2 sees margin LSB
    // (before the hysteresis) and checks the settled range.
    task automatic hold_at(input int comparator, input real margin, input int range_code);
        string where;
        if (comparator == 1) temp_c = temp_at(margin * LSB_MV, TEMP_VTH1_C, offset1_mv, found1);
        else                 temp_c = temp_at(margin * LSB_MV, TEMP_VTH2_C, offset2_mv, found2);
        where = $sformatf("comparator %0d at %+.1f LSB (%.3f C)", comparator, margin, temp_c);
        clocks(2 * FILTER + 4);
        set_decisions(range_code);
        check_run(where);
    endtask

    task automatic hysteresis_case(input real offset1, input real offset2);
        calibrate(offset1, offset2, 60.0);

        // cold/mid threshold, from mid
        hold_at(1,  0.5 * HYSTERESIS, 1);
        hold_at(1,  HYSTERESIS + 0.5, 0);
        hold_at(1, -0.5 * HYSTERESIS, 0);
        hold_at(1, -HYSTERESIS - 0.5, 1);

        // mid/hot threshold, from mid
        hold_at(2, -0.5 * HYSTERESIS, 1);
        hold_at(2, -HYSTERESIS - 0.5, 2);
        hold_at(2,  0.5 * HYSTERESIS, 2);
        hold_at(2,  HYSTERESIS + 0.5, 1);
    endtask

    // -------------------------------------------------------------------------
    // ADC disturbance and decision filter
    // -------------------------------------------------------------------------

    // vbe1 is kicked for a number of clocks. A kick shorter than the filter
    // must leave the range alone; a longer one must move it to the kicked
    // range, which then returns once the kick is gone.
    task automatic kick(input real size_mv, input int length, input int kicked_range);
        logic  moved, reached;
        string where;
        where   = $sformatf("%+.0f mV kick for %0d clocks from range %0d", size_mv, length, expected_range);
        moved   = 1'b0;
        reached = 1'b0;

        kick_mv = size_mv;
        for (int clock = 0; clock < length + 3 * FILTER + 4; clock++) begin
            if (clock == length) kick_mv = 0.0;
            @(negedge clk);
            if (range !== 2'(expected_range)) moved = 1'b1;
            if (range === 2'(kicked_range))   reached = 1'b1;
            if (ready !== 1'b1) moved = 1'b1;
        end

        if (length < FILTER) check(!moved, $sformatf("%s: range moved", where));
        else                 check(reached, $sformatf("%s: range never reached %0d", where, kicked_range));
        check_run(where);
    endtask

    task automatic disturbance_case(input real temp, input real size_mv, input int kicked_range);
        calibrate(2.7, -3.4, temp);
        kick(size_mv, 1, kicked_range);
        kick(size_mv, FILTER - 1, kicked_range);
        kick(size_mv, FILTER, kicked_range);
        kick(size_mv, FILTER + 4, kicked_range);
        compensation_off();
    endtask

    // -------------------------------------------------------------------------
    // comp_off and rotation
    // -------------------------------------------------------------------------

    task automatic compensation_off;
        comp_off = 1'b1;
        clocks(3);
        check(comp_en === 3'b000, $sformatf("comp_off high in range %0d: comp_en %b", expected_range, comp_en));
        check(range === 2'(expected_range), $sformatf("comp_off high: range %0d", range));
        comp_off = 1'b0;
        clocks(3);
        check_run("comp_off low again");
    endtask

    task automatic rotation_case;
        int phase;
        calibrate(-7.6, 9.1, 75.0);
        phase = 0;
        check(dem_phase === 2'd0 && phase_sel === 3'b001, $sformatf("rotation start: phase %0d, select %b", dem_phase, phase_sel));
        repeat (4) begin
            phase    = (phase + 1) % 3;
            dem_step = 1'b1;
            clocks(4);
            check(dem_phase === 2'(phase), $sformatf("rising dem_step: phase %0d, expected %0d", dem_phase, phase));
            check(phase_sel === 3'b001 << phase, $sformatf("phase %0d: phase_sel %b", phase, phase_sel));
            clocks(6);
            check(dem_phase === 2'(phase), $sformatf("dem_step held high: phase %0d, expected %0d", dem_phase, phase));
            dem_step = 1'b0;
            clocks(6);
            check(dem_phase === 2'(phase), $sformatf("falling dem_step: phase %0d, expected %0d", dem_phase, phase));
            check_run("rotation");
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        // trim range, both ends and beyond, temperatures across all ranges
        //        offset1  offset2  temp
        calibrate( -20.0,   25.0,   -40.0);
        calibrate( -16.5,   15.6,    10.0);
        calibrate( -15.3,   15.2,    29.0);
        calibrate( -14.6,   14.4,    30.0);
        calibrate( -12.0,   11.6,    31.0);
        calibrate(  -9.4,    8.1,    60.0);
        calibrate(  -6.2,    5.8,    89.0);
        calibrate(  -3.7,    2.5,    90.0);
        calibrate(  -1.2,    0.3,    91.0);
        calibrate(  -0.4,    0.0,   110.0);
        calibrate(   0.0,   -0.4,   125.0);
        calibrate(   0.3,   -1.2,   -40.0);
        calibrate(   2.5,   -3.7,     0.0);
        calibrate(   5.8,   -6.2,    29.5);
        calibrate(   8.1,   -9.4,    30.5);
        calibrate(  11.6,  -12.0,    45.0);
        calibrate(  14.4,  -14.6,    89.5);
        calibrate(  15.2,  -15.3,    90.5);
        calibrate(  15.6,  -16.5,   100.0);
        calibrate(  25.0,  -20.0,   125.0);

        hysteresis_case( 3.3, -4.7);
        hysteresis_case(-8.8,  6.4);

        disturbance_case(  0.0, -KICK_MV, 2);
        disturbance_case( 60.0, -KICK_MV, 2);
        disturbance_case( 60.0,  KICK_MV, 0);
        disturbance_case(110.0,  KICK_MV, 0);

        rotation_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence must not pass for a finished one.
    initial begin
        #(CLOCK_NS * 100000);
        $fatal(1, "kw_ctrl_tb did not finish");
    end

endmodule
