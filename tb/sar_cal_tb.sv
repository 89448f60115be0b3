// ============================================================================
// sar_cal_tb.sv               self-checking testbench of the trim search
// ============================================================================

`timescale 1ns / 1ps

module sar_cal_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PERIOD      = 100.0;
    localparam real LSB_MV      = 1.3;
    localparam int  CYCLE_LIMIT = 40;
    localparam int  CYCLE_PLAN  = 36;
    localparam int  TIMEOUT     = 60;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       comp;
    logic [4:0] trim;
    logic       half;
    logic       rst;
    logic       done;

    sar_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .comp  (comp),
        .trim  (trim),
        .half  (half),
        .rst   (rst),
        .done  (done)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator model
    // ------------------------------------------------------------------------

    // The trip point moves with the code as (code - 16 - half/2) LSB, and
    // comp is high while that trip lies below the channel offset. A pipeline
    // of up to three stages stands for a discriminator that settles late but
    // before the falling edge that samples it, three and a half cycles after
    // the code changed.
    real        offset_mv;
    int         latency;
    logic       upset;
    int         edge_count;
    logic       comp_ideal;
    logic [2:0] comp_pipe;

    function automatic real trip_mv(input logic [4:0] code, input logic half_on);
        return ($itor(code) - 16.0 - (half_on ? 0.5 : 0.0)) * LSB_MV;
    endfunction

    always_comb comp_ideal = (trip_mv(trim, half) < offset_mv);

    always_ff @(posedge clk)
        comp_pipe <= {comp_pipe[1:0], comp_ideal};

    // An upset forces comp high through the whole LSB decision, so only the
    // redundant decision can bring the code back.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            edge_count <= 0;
        else
            edge_count <= edge_count + 1;

    always_comb
        if (upset && edge_count >= 25 && edge_count < 31)
            comp = 1'b1;
        else
            comp = (latency == 0) ? comp_ideal : comp_pipe[latency - 1];

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures  = 0;
    int x_outputs = 0;
    int cases     = 0;
    int worst_cycles = 0;

    function automatic int expected_code(input real offset);
        int code;
        code = 0;
        for (int c = 1; c < 32; c++)
            if (trip_mv(c[4:0], 1'b1) < offset)
                code = c;
        return code;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL  offset %7.3f mV latency %0d upset %b: %s", offset_mv, latency, upset, message);
    endtask

    task automatic count_unknown(input string when);
        logic [7:0] outputs;
        outputs = {trim, half, rst, done};
        for (int i = 0; i < 8; i++)
            if ($isunknown(outputs[i])) begin
                x_outputs++;
                $display("FAIL  output bit %0d unknown %s", i, when);
            end
    endtask

    task automatic check_reset_values(input string when);
        if (trim !== 5'b10000 || half !== 1'b1 || rst !== 1'b1 || done !== 1'b0)
            fail($sformatf("reset values wrong %s (trim %b half %b rst %b done %b)",
                           when, trim, half, rst, done));
    endtask

    // ------------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------------

    task automatic run_search(input real offset, input int delay, input logic upset_on);
        int   cycles;
        int   code;
        int   target;
        real  residual;
        logic settled;

        offset_mv = offset;
        latency   = delay;
        upset     = upset_on;
        cases++;

        // Reset mid-period, release mid-period
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        count_unknown("after reset");
        check_reset_values("in reset");
        repeat (3) @(negedge clk);
        check_reset_values("with the clock running in reset");
        rst_n = 1'b1;

        cycles  = 0;
        settled = 1'b0;
        while (!settled && cycles < TIMEOUT) begin
            @(posedge clk);
            #1;
            cycles++;
            if ($isunknown({trim, half, rst, done})) begin
                fail($sformatf("unknown output at cycle %0d", cycles));
                count_unknown($sformatf("at cycle %0d", cycles));
            end
            if (rst !== 1'b0)
                fail($sformatf("amplifier reset still on at cycle %0d", cycles));
            if (done === 1'b1)
                settled = 1'b1;
            else if (half !== 1'b1)
                fail($sformatf("half off before done at cycle %0d", cycles));
        end

        if (!settled) begin
            fail($sformatf("no done within %0d cycles", TIMEOUT));
            return;
        end
        if (cycles > CYCLE_LIMIT)
            fail($sformatf("done after %0d cycles", cycles));
        if (cycles != CYCLE_PLAN)
            fail($sformatf("done after %0d cycles, %0d planned", cycles, CYCLE_PLAN));
        if (cycles > worst_cycles)
            worst_cycles = cycles;

        // Result holds after done
        code = trim;
        repeat (8) @(posedge clk);
        #1;
        if (trim !== code[4:0] || done !== 1'b1 || half !== 1'b0 || rst !== 1'b0)
            fail("outputs moved after done");

        target   = expected_code(offset);
        residual = trip_mv(trim, 1'b0) - offset;
        if (code != target)
            fail($sformatf("code %0d, expected %0d", code, target));
        if (code > 0 && code < 31 && (residual > LSB_MV / 2 || residual < -LSB_MV / 2))
            fail($sformatf("residual %6.3f mV beyond half an LSB", residual));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        real offset;

        offset_mv = 0.0;
        latency   = 0;
        upset     = 1'b0;
        comp_pipe = 3'b000;
        rst_n     = 1'b0;

        // Outputs before the first clock edge
        #1;
        count_unknown("before the first clock");
        check_reset_values("before the first clock");

        // Offsets from beyond the low rail to beyond the high rail. The step
        // of 0.37 mV is prime to the LSB, so no case sits exactly on a trip.
        for (int delay = 0; delay <= 3; delay += 3) begin
            offset = -24.0;
            while (offset < 24.0) begin
                run_search(offset, delay, 1'b0);
                offset += 0.37;
            end
        end

        // Upset LSB decisions, where the ideal answer clears the LSB
        offset = -19.9;
        while (offset < 19.9) begin
            if (expected_code(offset) % 2 == 0 && expected_code(offset) < 31)
                run_search(offset, 0, 1'b1);
            offset += 0.37;
        end

        // Reset during the search restores the reset state at once
        offset_mv = 5.0;
        latency   = 0;
        upset     = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (15) @(posedge clk);
        #1;
        rst_n = 1'b0;
        #1;
        count_unknown("after a reset during the search");
        check_reset_values("after a reset during the search");

        $display("cases = %0d", cases);
        $display("cal_cycles = %0d", worst_cycles);
        $display("x_outputs = %0d", x_outputs);
        $display("failures = %0d", failures);
        if (failures != 0 || x_outputs != 0)
            $fatal(1, "sar_cal_tb: %0d failures, %0d unknown outputs", failures, x_outputs);
        $finish;
    end

endmodule
