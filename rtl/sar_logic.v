// ------------------------------------------------------------------------------
// sar_logic.v   SAR state machine of the slice
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module sar_logic (
    input  wire       clk,
    input  wire       rst,
    input  wire       comp,
    output reg        track,
    output reg        boost,
    output reg  [9:0] p_ref,
    output reg  [9:0] n_ref,
    output reg  [7:0] code,
    output reg        valid
);

// ------------------------------------------------------------------------------
// Step weights
// ------------------------------------------------------------------------------
// Weights are in units of one LSB of differential step. A split step has two
// equal halves, the "a" half at VREFP and the "b" half at VREFN in reset.
// raptil/analysis/sar.py reads the W and SPLIT lines, so each must keep the
// form "localparam integer NAME = value;".

localparam integer W1     = 60;
localparam integer W2     = 32;
localparam integer W3     = 16;
localparam integer W4     = 8;
localparam integer W5     = 5;
localparam integer W6     = 3;
localparam integer W7     = 2;
localparam integer W8     = 1;

localparam integer SPLIT1 = 1;
localparam integer SPLIT2 = 1;
localparam integer SPLIT3 = 0;
localparam integer SPLIT4 = 0;
localparam integer SPLIT5 = 0;
localparam integer SPLIT6 = 0;
localparam integer SPLIT7 = 0;
localparam integer SPLIT8 = 0;

localparam integer STEPS          = 8;
localparam integer FRAME          = 12;
localparam integer FIRST_DECISION = 3;

function integer weight(input integer step);
    case (step)
        1:       weight = W1;
        2:       weight = W2;
        3:       weight = W3;
        4:       weight = W4;
        5:       weight = W5;
        6:       weight = W6;
        7:       weight = W7;
        8:       weight = W8;
        default: weight = 0;
    endcase
endfunction

function integer split(input integer step);
    case (step)
        1:       split = SPLIT1;
        2:       split = SPLIT2;
        3:       split = SPLIT3;
        4:       split = SPLIT4;
        5:       split = SPLIT5;
        6:       split = SPLIT6;
        7:       split = SPLIT7;
        8:       split = SPLIT8;
        default: split = 0;
    endcase
endfunction

// ------------------------------------------------------------------------------
// Groups
// ------------------------------------------------------------------------------
// Groups are numbered in step order, a split step taking two ("a", then "b").

function integer first_group(input integer step);
    integer earlier;
    begin
        first_group = 0;
        for (earlier = 1; earlier < step; earlier = earlier + 1)
            first_group = first_group + (split(earlier) ? 2 : 1);
    end
endfunction

function [9:0] reset_plates(input integer steps);
    integer step;
    begin
        reset_plates = {10{1'b1}};
        for (step = 1; step <= steps; step = step + 1)
            if (split(step))
                reset_plates[first_group(step) + 1] = 1'b0;
    end
endfunction

localparam [9:0] RESET_PLATES = reset_plates(STEPS);

// code = 2 (w1 b0 + ... + w8 b7) + b8 with b = 1 for a decision of P high,
// which equals 127.5 + w1 s0 + ... + w8 s7 + 0.5 s8 with s = +1/-1.
function [7:0] code_of(input [8:0] decisions);
    integer step;
    integer sum;
    begin
        sum = decisions[STEPS];
        for (step = 1; step <= STEPS; step = step + 1)
            sum = sum + 2 * weight(step) * decisions[step - 1];
        code_of = sum;
    end
endfunction

// ------------------------------------------------------------------------------
// Frame
// ------------------------------------------------------------------------------
// Every register changes just after a falling edge. Tracking starts at the
// falling edge that ends s8 and stops at the falling edge of cycle 2, so the
// top plates hold for half a cycle before the comparator evaluates s0.

reg [3:0] cycle;
reg [8:0] decisions;

// Reset holds the first tracking cycle, before boost.
always @(negedge clk or posedge rst) begin : frame
    integer next;
    integer step;
    integer group;

    if (rst) begin
        cycle     <= FRAME - 1;
        decisions <= 9'd0;
        track     <= 1'b1;
        boost     <= 1'b0;
        valid     <= 1'b0;
        code      <= 8'd0;
        p_ref     <= RESET_PLATES;
        n_ref     <= RESET_PLATES;
    end else begin
        next = (cycle == FRAME - 1) ? 0 : cycle + 1;
        cycle <= next;
        valid <= 1'b0;

        // Sampler phases
        if (next == 0)
            boost <= 1'b1;
        if (next == FIRST_DECISION - 1) begin
            track <= 1'b0;
            boost <= 1'b0;
        end

        // Decision and the step it directs
        if (next >= FIRST_DECISION) begin
            decisions[next - FIRST_DECISION] <= comp;
            step = next - FIRST_DECISION + 1;
            if (step <= STEPS) begin
                group = first_group(step);
                if (split(step)) begin
                    if (comp) begin
                        p_ref[group]     <= 1'b0;
                        n_ref[group + 1] <= 1'b1;
                    end else begin
                        n_ref[group]     <= 1'b0;
                        p_ref[group + 1] <= 1'b1;
                    end
                end else if (comp)
                    p_ref[group] <= 1'b0;
                else
                    n_ref[group] <= 1'b0;
            end
        end

        // Result and return to reset
        if (next == FRAME - 1) begin
            code  <= code_of({comp, decisions[STEPS - 1:0]});
            valid <= 1'b1;
            track <= 1'b1;
            p_ref <= RESET_PLATES;
            n_ref <= RESET_PLATES;
        end
    end
end

endmodule
