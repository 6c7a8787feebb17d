// corr_seq_reset_tb: power-on test of the capture sequencer in Icarus.
//
// A level given by a declaration's initial value is there from time zero with
// no event, as from a host that holds PD or RST high through power-up. The
// copies started that way get a clock that stays low until after their first
// RST, so only the level can clear their state.
//
// Output lines (read by meas/logic.py), one of:
//   power-on at T ns, COPY: EN e, SEL s, DONE d      before any clearing level
//   unknown at T ns, sample S, COPY, SIG: v
//   result COPY: windows N of E, DONE d, SEL s of r
//   samples: N of M
//   results: N of M
//   unknowns = N
//   wrong results = N
//   end of reset bench

`timescale 1ns/1ps

module corr_seq_reset_tb;

    localparam real T_PRF   = 125.0;
    localparam real SETTLE  = 0.1;
    localparam real T_END   = 1437.5;   // the 12th rising CLK edge
    localparam real T_LATE  = 187.5;    // the late clock's first edge
    localparam int  COPIES  = 8;
    localparam int  PLANNED = 32;       // 9 input events, 12 rising and 11 falling CLK edges

    // copies
    localparam int PD_EDGE       = 0;   // PD x, 1 at 5 ns; RST from 311.86 to 351.86 ns
    localparam int PD_LEVEL      = 1;   // PD from time zero; RST as PD_EDGE
    localparam int PD_RST_SHORT  = 2;   // PD from time zero; RST from 10 to 101.86 ns; late clock
    localparam int PD_RST_LONG   = 3;
    localparam int RST_SHORT     = 4;   // RST from time zero to 101.86 ns, PD low
    localparam int RST_LONG      = 5;
    localparam int RST_PD_SHORT  = 6;   // RST and PD from time zero, PD falls at 30 ns
    localparam int RST_PD_LONG   = 7;

    string NAME [COPIES] = '{"pd_edge", "pd_level", "pd_rst_short", "pd_rst_long",
                             "rst_short", "rst_long", "rst_pd_short", "rst_pd_long"};
    int    WINDOWS [COPIES] = '{8, 8, 1, 8, 1, 8, 1, 8};

    // power-on levels: declarations' initial values, no event
    logic pd  [COPIES] = '{1'bx, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1};
    logic rst [COPIES] = '{1'bx, 1'bx, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1};
    logic rng [COPIES] = '{1'bx, 1'bx, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};
    logic CLK;                          // x until 20 ns, rising at 62.5 + k 125 ns
    logic clk_late = 1'b0;              // CLK from T_LATE on

    logic en [COPIES];
    logic sel [COPIES];
    logic done [COPIES];

    for (genvar i = 0; i < COPIES; i++) begin : g_copy
        wire clk = (i > PD_LEVEL) ? clk_late : CLK;   // late for the copies started at a level
        corr_seq u_seq (.CLK(clk), .RST(rst[i]), .RANGE(rng[i]), .PD(pd[i]),
                        .EN(en[i]), .SEL(sel[i]), .DONE(done[i]));
    end

    // from its first clearing level on, a copy's outputs must be known at every sample
    bit live [COPIES] = '{0, 1, 1, 1, 1, 1, 1, 1};
    int windows [COPIES] = '{0, 0, 0, 0, 0, 0, 0, 0};
    int unknowns = 0;
    int taken    = 0;
    int rises    = 0;
    int falls    = 0;

    function automatic bit unknown(logic v);
        return v !== 1'b0 && v !== 1'b1;
    endfunction

    task automatic count_bit(input string sample, input int i, input string sig, input logic v);
        if (unknown(v)) begin
            unknowns++;
            $display("unknown at %0.3f ns, sample %s, %s, %s: %b",
                     $realtime, sample, NAME[i], sig, v);
        end
    endtask

    task automatic sample(input string name);
        #(SETTLE);
        taken++;
        for (int i = 0; i < COPIES; i++)
            if (live[i]) begin
                count_bit(name, i, "EN", en[i]);
                count_bit(name, i, "SEL", sel[i]);
                count_bit(name, i, "DONE", done[i]);
            end
    endtask

    // CLK's edges up to t, each sampled; a window is EN high at its centre, CLK's fall
    real next_edge = 62.5;

    task automatic run_to(input real t);
        while (next_edge < t) begin
            #(next_edge - $realtime) CLK = ~CLK;
            if (next_edge >= T_LATE) clk_late = CLK;
            next_edge += T_PRF / 2;
            if (CLK) begin
                rises++;
                sample($sformatf("clk_rise_%0d", rises));
            end else begin
                falls++;
                for (int i = 0; i < COPIES; i++)
                    if (en[i] === 1'b1) windows[i]++;
                sample($sformatf("clk_fall_%0d", falls));
            end
        end
        #(t - $realtime);
    endtask

    initial begin
        int wrong, results;

        #1;
        for (int i = 0; i < COPIES; i++)
            if (!live[i])
                $display("power-on at %0.3f ns, %s: EN %b, SEL %b, DONE %b",
                         $realtime, NAME[i], en[i], sel[i], done[i]);
        sample("power_on");

        run_to(5.0);
        pd[PD_EDGE]   = 1'b1;
        live[PD_EDGE] = 1'b1;
        sample("pd_edge_high");

        run_to(10.0);
        rst[PD_RST_SHORT] = 1'b1;
        rst[PD_RST_LONG]  = 1'b1;
        sample("rst_under_pd");

        run_to(20.0);
        CLK = 1'b0;
        for (int i = PD_EDGE; i <= PD_LEVEL; i++) begin
            rst[i] = 1'b0;
            rng[i] = 1'b1;
        end
        sample("inputs_known");

        run_to(30.0);
        pd[PD_RST_SHORT] = 1'b0;
        pd[PD_RST_LONG]  = 1'b0;
        pd[RST_PD_SHORT] = 1'b0;
        pd[RST_PD_LONG]  = 1'b0;
        sample("pd_under_rst");

        run_to(100.0);
        pd[PD_EDGE]  = 1'b0;
        pd[PD_LEVEL] = 1'b0;
        sample("pd_fallen");

        // 39.36 ns after CLK's rise, 85.64 ns before the late clock's first
        run_to(101.86);
        for (int i = PD_RST_SHORT; i <= RST_PD_LONG; i++)
            rst[i] = 1'b0;
        sample("early_rst_fallen");

        run_to(311.86);
        rst[PD_EDGE]  = 1'b1;
        rst[PD_LEVEL] = 1'b1;
        sample("rst_high");

        run_to(351.86);
        rst[PD_EDGE]  = 1'b0;
        rst[PD_LEVEL] = 1'b0;
        sample("rst_fallen");

        run_to(T_END + 1.0);

        results = 0;
        wrong   = 0;
        for (int i = 0; i < COPIES; i++) begin
            logic range;
            range = (WINDOWS[i] == 8);
            $display("result %s: windows %0d of %0d, DONE %b, SEL %b of %b",
                     NAME[i], windows[i], WINDOWS[i], done[i], sel[i], range);
            results++;
            if (windows[i] != WINDOWS[i] || done[i] !== 1'b1 || sel[i] !== range)
                wrong++;
        end

        $display("samples: %0d of %0d", taken, PLANNED);
        $display("results: %0d of %0d", results, COPIES);
        if (taken != PLANNED) begin
            $display("short run: %0d of %0d samples taken, no figure", taken, PLANNED);
            $fatal(1, "reset bench did not take its samples");
        end
        $display("unknowns = %0d", unknowns);
        $display("wrong results = %0d", wrong);
        $display("end of reset bench");
        $finish(0);
    end

endmodule
