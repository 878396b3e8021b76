// =============================================================================
// kw_ctrl_reset_tb.sv  --  unknown outputs of the controller around reset
// =============================================================================

`timescale 1ns / 1ps

module kw_ctrl_reset_tb;

    localparam real CLOCK_NS   = 1000.0;
    localparam int  RUN_CLOCKS = 200;  // past ready, 124 clocks after release

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b0;
    logic        cmp1     = 1'b1;
    logic        cmp2     = 1'b0;
    logic        dem_step = 1'b0;
    logic        comp_off = 1'b0;
    wire         cal, ready;
    wire  [4:0]  trim1, trim2;
    wire  [2:0]  comp_en, phase_sel;
    wire  [1:0]  range, dem_phase;
    wire  [21:0] outputs = {cal, trim1, trim2, comp_en, phase_sel, range, dem_phase, ready};

    kw_ctrl dut (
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

    // input activity, each input toggled at its own period
    always begin repeat (29) @(negedge clk); cmp1     = ~cmp1;     end
    always begin repeat (41) @(negedge clk); cmp2     = ~cmp2;     end
    always begin repeat (7)  @(negedge clk); dem_step = ~dem_step; end
    always begin repeat (53) @(negedge clk); comp_off = ~comp_off; end

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------

    int samples  = 0;
    int unknowns = 0;

    task automatic sample;
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) unknowns++;
    endtask

    task automatic sample_clocks(input int count);
        repeat (count) begin
            @(negedge clk);
            sample();
        end
    endtask

    // reset asserted between clock edges, sampled before the next edge
    task automatic reset_now;
        #(CLOCK_NS / 4) rst_n = 1'b0;
        #1 sample();
        sample_clocks(4);
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // A reset held from time 0 gives the RTL no negedge, so sampling
        // starts after the first clock edge under reset.
        sample_clocks(4);
        rst_n = 1'b1;
        sample_clocks(RUN_CLOCKS);

        // again in RUN, then in the search
        reset_now();
        sample_clocks(90);
        reset_now();
        sample_clocks(RUN_CLOCKS);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
