// corr_seq_reset_tb: power-on test of the capture sequencer in Icarus (bench
// `logic`, figure logic.unknowns).
//
// Icarus starts every variable at x: the state of rtl/corr_seq.sv and every
// input the bench has not driven yet. The run applies PD, then RST, as the
// host does after power-on, and counts the unknown (x or z) bits of EN, SEL
// and DONE at each sample. Two copies run side by side:
//   u_edge : PD goes from x to 1 at 5 ns, an edge the RTL can see;
//   u_level: PD is 1 from time zero (its declaration), so no PD edge ever
//            comes; only the level reaches the state. The RTL gates EN and
//            DONE with a latch that PD resets by level (its header), which
//            this copy tests.
// RST, RANGE and CLK stay x until 20 ns, so the first sample sees PD alone.
//
// Time plan (ns): PD 1 at 5 (u_edge); RST 0, RANGE 1 (long range), CLK 0 at
// 20; CLK rises at 62.5 + k 125; PD falls at 100; RST high from 311.86 to
// 351.86 (0.64 ns before the edge at 312.5, 39.36 ns after it, as
// bench/seq.sp); ten more rising edges, the eighth of which completes the
// long capture. Samples 0.1 ns after each event; 17 samples planned.
//
// Output lines, one of:
//   power-on at T ns, COPY: EN e, SEL s, DONE d      before PD; not counted
//   unknown at T ns, sample S, COPY, SIG: v
//   samples: N of M
//   unknowns = N                                     only when every sample ran
//   end of reset bench

`timescale 1ns/1ps

module corr_seq_reset_tb;

    localparam real T_PRF   = 125.0;
    localparam real SETTLE  = 0.1;
    localparam int  PLANNED = 17;

    logic CLK, RST, RANGE;     // x until 20 ns
    logic PD;                  // x until 5 ns: u_edge
    logic PD_LEVEL = 1'b1;     // 1 from time zero: u_level

    logic en_e, sel_e, done_e;
    logic en_l, sel_l, done_l;

    corr_seq u_edge  (.CLK(CLK), .RST(RST), .RANGE(RANGE), .PD(PD),
                      .EN(en_e), .SEL(sel_e), .DONE(done_e));
    corr_seq u_level (.CLK(CLK), .RST(RST), .RANGE(RANGE), .PD(PD_LEVEL),
                      .EN(en_l), .SEL(sel_l), .DONE(done_l));

    int unknowns = 0;
    int taken    = 0;

    function automatic bit unknown(logic v);
        return v !== 1'b0 && v !== 1'b1;
    endfunction

    task automatic count_bit(input string sample, input string copy, input string sig,
                             input logic v);
        if (unknown(v)) begin
            unknowns++;
            $display("unknown at %0.3f ns, sample %s, %s, %s: %b", $realtime, sample, copy, sig, v);
        end
    endtask

    task automatic sample(input string name);
        #(SETTLE);
        taken++;
        count_bit(name, "u_edge", "EN", en_e);
        count_bit(name, "u_edge", "SEL", sel_e);
        count_bit(name, "u_edge", "DONE", done_e);
        count_bit(name, "u_level", "EN", en_l);
        count_bit(name, "u_level", "SEL", sel_l);
        count_bit(name, "u_level", "DONE", done_l);
    endtask

    initial begin
        #1;
        $display("power-on at %0.3f ns, u_edge: EN %b, SEL %b, DONE %b", $realtime, en_e, sel_e, done_e);
        $display("power-on at %0.3f ns, u_level: EN %b, SEL %b, DONE %b", $realtime, en_l, sel_l, done_l);

        #(5.0 - $realtime) PD = 1'b1;
        sample("pd_high_inputs_unknown");                // 1

        #(20.0 - $realtime);
        RST   = 1'b0;
        RANGE = 1'b1;
        CLK   = 1'b0;
        sample("pd_high_inputs_known");                  // 2
        fork
            begin
                #(62.5 - 20.0) CLK = 1'b1;
                forever begin
                    #(T_PRF / 2) CLK = 1'b0;
                    #(T_PRF / 2) CLK = 1'b1;
                end
            end
        join_none

        @(posedge CLK);
        sample("pd_high_clk_edge");                      // 3

        #(100.0 - $realtime);
        PD       = 1'b0;
        PD_LEVEL = 1'b0;
        sample("pd_fallen");                             // 4
        @(posedge CLK);
        sample("pd_low_no_rst_clk_edge");                // 5

        #(311.86 - $realtime) RST = 1'b1;
        sample("rst_high");                              // 6
        @(posedge CLK);
        sample("rst_high_clk_edge");                     // 7
        #(351.86 - $realtime) RST = 1'b0;
        sample("rst_fallen");                            // 8

        repeat (9) begin
            @(posedge CLK);
            sample($sformatf("clk_edge_%0d_after_rst", taken - 7));   // 9 .. 17
        end

        $display("samples: %0d of %0d", taken, PLANNED);
        if (taken != PLANNED) begin
            $display("short run: %0d of %0d samples taken, no figure", taken, PLANNED);
            $fatal(1, "reset bench did not take its samples");
        end
        $display("unknowns = %0d", unknowns);
        $display("end of reset bench");
        $finish(0);
    end

endmodule
