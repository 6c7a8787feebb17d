// corr_seq: capture sequencer of OkeStackCorrelator.
//
// The sequencer arms the window switch for one PRF period (short range) or
// eight (long range) after each RST, then drops EN and raises DONE until the
// next RST. RST clears the count and loads SEL from RANGE asynchronously, and
// its fall needs no synchroniser because it lies 39 ns after one CLK edge and
// 85 ns before the next. PD clears every state bit and wins over RST. The
// window's own timing never passes through here: corr_sw gates WIN with EN.

`timescale 1ns/1ps

module corr_seq (
    input  logic CLK,    // PRF clock, rises 62.5 ns after each window's centre
    input  logic RST,    // 1 = clear bank and count, load SEL
    input  logic RANGE,  // 0 = short (1 window), 1 = long (8 windows)
    input  logic PD,     // 1 = power down, clears everything
    output logic EN,     // 1 = windows may reach the bank
    output logic SEL,    // range TG: 1 = B7 joins B
    output logic DONE    // 1 = count complete, B holds
);

    logic       armed;   // an RST has come since the last PD
    logic [2:0] count;   // CLK edges counted since RST fell
    logic       done_q;
    logic       clr;

    // Asynchronous clear of the count. always_comb runs once at time zero, so
    // a PD or RST held high from power-on reaches the flops as an edge; a
    // continuous assignment makes no event there, and the count would stay
    // unknown in simulation. RST has no synchroniser: a synchronous release
    // would hold the count through the edge meant for the first window.
    always_comb clr = PD | RST;

    // SEL and armed: latches open while RST is high, reset by PD. armed takes
    // ~PD, not 1: a constant D lets synthesis fold the reset into the gate,
    // and that latch could catch 1 as PD falls with RST low.
    always_latch begin
        if (PD) begin
            SEL   = 1'b0;
            armed = 1'b0;
        end else if (RST) begin
            SEL   = RANGE;
            armed = ~PD;
        end
    end

    // count; the last edge sets DONE (last count 0 short, 7 long)
    always_ff @(posedge CLK or posedge clr) begin
        if (clr) begin
            count  <= 3'd0;
            done_q <= 1'b0;
        end else if (armed && !done_q) begin
            if (count == {3{SEL}})
                done_q <= 1'b1;
            else
                count <= count + 3'd1;
        end
    end

    // outputs gated by armed, which PD resets by level
    assign EN   = armed & ~done_q & ~RST;
    assign DONE = armed & done_q;

endmodule
