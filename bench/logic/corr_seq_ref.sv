// corr_seq_ref: reference model of the capture sequencer, for the logic bench.
//
// Written from the architecture's text (shared/architecture.md, section 3
// "Logic:" and section 5), not from rtl/corr_seq.sv: one process that wakes on
// every input change, remembers CLK's last level to see its rising edges, and
// keeps the capture as a few facts (has a capture been armed, which range,
// how many rising edges have counted). There are no latches or flops here.
//
// What the architecture says, as events:
//   PD high          : count, EN, SEL and DONE clear.
//   RST high, PD low : the count clears, SEL loads RANGE (it follows RANGE
//                      while RST stays high), EN is low, DONE is low.
//   RST low, PD low  : EN is high until N rising CLK edges have counted,
//                      N = 1 (SEL = 0, short) or 8 (SEL = 1, long); then EN
//                      falls and DONE rises (DONE: high when the count is
//                      complete, section 2). SEL holds whatever RANGE does.
// Where the architecture is silent, the RTL header's documented behaviour is
// followed:
//   - PD wins over RST (both high: SEL clears);
//   - after PD falls, EN stays low until an RST comes (a capture is armed only
//     by an RST since the last PD);
//   - DONE stays high until the next RST or PD;
//   - CLK edges while RST or PD is high count nothing.
// Before the first PD or RST the model knows nothing and gives x on every
// output; the bench compares only after its first PD, and counts an x from
// the model after that as a failure.
// A CLK edge at RST's fall is outside the architecture's timing (RST falls
// 40.5 ns after one edge and 84.5 ns before the next): the bench never makes
// one, and what the model would give there states nothing of the design.

`timescale 1ns/1ps

module corr_seq_ref (
    input  logic CLK,
    input  logic RST,
    input  logic RANGE,
    input  logic PD,
    output logic EN,
    output logic SEL,
    output logic DONE
);

    bit   known    = 1'b0;  // a PD or an RST has set every fact below
    bit   armed    = 1'b0;  // an RST has come since the last PD
    logic long_rng = 1'b0;  // the range loaded by the last RST (x if RANGE was)
    int   edges    = 0;     // rising CLK edges counted since RST fell
    logic clk_last = 1'bx;  // CLK's level at the previous wake-up

    // one bit at a time: Icarus 13's $isunknown reads a concatenation as
    // unknown when it is not
    function automatic bit unknown(logic v);
        return v !== 1'b0 && v !== 1'b1;
    endfunction

    function automatic int target(logic long_range);
        return (long_range === 1'b1) ? 8 : 1;
    endfunction

    always @(CLK or RST or RANGE or PD) begin
        bit rose;
        rose     = (clk_last === 1'b0) && (CLK === 1'b1);
        clk_last = CLK;

        if (PD === 1'b1) begin
            known    = 1'b1;
            armed    = 1'b0;
            long_rng = 1'b0;
            edges    = 0;
        end else if (RST === 1'b1 && PD === 1'b0) begin
            known    = 1'b1;
            armed    = 1'b1;
            long_rng = RANGE;
            edges    = 0;
        end else if (rose && known && armed && edges < target(long_rng)) begin
            edges = edges + 1;
        end

        if (!known || unknown(PD) || unknown(RST) || unknown(long_rng)) begin
            // nothing known yet, or a level the model cannot read
            EN   = 1'bx;
            SEL  = 1'bx;
            DONE = 1'bx;
        end else begin
            SEL  = long_rng;
            EN   = armed && !RST && !PD && edges < target(long_rng);
            DONE = armed && !RST && !PD && edges >= target(long_rng);
        end
    end

endmodule
