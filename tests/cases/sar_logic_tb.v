// ------------------------------------------------------------------------------
// sar_logic_tb.v   Testbench of the SAR state machine
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module sar_logic_tb;

localparam integer HALF       = 1667;
localparam integer FRAME      = 12;
localparam integer REPORTED   = 20;

// Bottom plates in reset, split groups and their VREFP ("a") halves
localparam [9:0]   RESET      = 10'b1111110101;
localparam [9:0]   SPLIT      = 10'b0000001111;
localparam [9:0]   UPPER_HALF = 10'b0000000101;

reg        clk = 1'b0;
reg        rst = 1'b1;
reg        comp = 1'b0;
wire       track;
wire       boost;
wire       valid;
wire [9:0] p_ref;
wire [9:0] n_ref;
wire [7:0] code;

sar_logic dut (
    .clk   (clk),
    .rst   (rst),
    .comp  (comp),
    .track (track),
    .boost (boost),
    .p_ref (p_ref),
    .n_ref (n_ref),
    .code  (code),
    .valid (valid)
);

always #HALF clk = ~clk;

// ------------------------------------------------------------------------------
// Array and comparator
// ------------------------------------------------------------------------------

function integer units(input integer group);
    case (group)
        0, 1:    units = 30;
        2, 3:    units = 16;
        4:       units = 16;
        5:       units = 8;
        6:       units = 5;
        7:       units = 3;
        8:       units = 2;
        9:       units = 1;
        default: units = 0;
    endcase
endfunction

function integer step_of(input integer group);
    case (group)
        0, 1:    step_of = 1;
        2, 3:    step_of = 2;
        default: step_of = group - 1;
    endcase
endfunction

// Top-plate difference (P minus N) in LSB that the bottom plates add to the
// sampled input. One unit on one side moves it by 1 LSB.
function real plate_lsb(input [9:0] p, input [9:0] n);
    integer group;
    integer p_now;
    integer n_now;
    integer rest;
    begin
        plate_lsb = 0.0;
        for (group = 0; group < 10; group = group + 1) begin
            p_now = p[group];
            n_now = n[group];
            rest  = RESET[group];
            plate_lsb = plate_lsb + units(group) * ((p_now - rest) - (n_now - rest));
        end
    end
endfunction

function integer split_units_at_vrefp(input [9:0] p, input [9:0] n);
    integer group;
    begin
        split_units_at_vrefp = 0;
        for (group = 0; group < 10; group = group + 1)
            if (SPLIT[group])
                split_units_at_vrefp = split_units_at_vrefp + units(group) * (p[group] + n[group]);
    end
endfunction

real input_lsb = 0.0;
real sampled   = 0.0;

always @(negedge track)
    sampled = input_lsb;

always @(posedge clk)
    comp <= sampled + plate_lsb(p_ref, n_ref) > 0.0;

// ------------------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------------------

integer errors = 0;
integer frames = 0;
integer phase  = FRAME - 1;
integer edges  = 0;
integer quiet  = 0;

task fail(input [8 * 80 - 1:0] message);
    begin
        errors = errors + 1;
        if (errors <= REPORTED)
            $display("error: frame %0d phase %0d: %0s", frames, phase, message);
    end
endtask

task finish_run;
    begin
        $display("sar_logic_tb: frames %0d errors %0d", frames, errors);
        $finish;
    end
endtask

always @(negedge clk)
    if (!rst) begin
        phase = (phase + 1) % FRAME;
        edges = edges + 1;
    end

always @(p_ref or n_ref or track or boost or valid or code)
    if (!rst && clk)
        fail("an output changed while the clock was high");

reg [9:0] last_p;
reg [9:0] last_n;
reg       last_valid = 1'b0;

task check_step(input integer step);
    integer group;
    reg [9:0] moved_p;
    reg [9:0] moved_n;
    begin
        moved_p = last_p ^ p_ref;
        moved_n = last_n ^ n_ref;
        for (group = 0; group < 10; group = group + 1)
            if ((moved_p[group] || moved_n[group]) && step_of(group) != step)
                fail("a group of another step moved");

        if (step <= 2) begin
            group = 2 * (step - 1);
            if (!(moved_p == (10'b1 << group) && moved_n == (10'b1 << (group + 1))
                  && !p_ref[group] && n_ref[group + 1])
                && !(moved_n == (10'b1 << group) && moved_p == (10'b1 << (group + 1))
                     && !n_ref[group] && p_ref[group + 1]))
                fail("the split halves did not move in opposite directions");
        end else begin
            group = step + 1;
            if (!((moved_p == (10'b1 << group) && moved_n == 10'b0 && !p_ref[group])
                  || (moved_n == (10'b1 << group) && moved_p == 10'b0 && !n_ref[group])))
                fail("an unsplit step did not take one group from VREFP to VREFN");
        end

        if (split_units_at_vrefp(p_ref, n_ref) != split_units_at_vrefp(RESET, RESET))
            fail("the split groups moved the common mode");
        if (((p_ref | n_ref) & ~SPLIT & ~RESET) != 10'b0)
            fail("an unsplit group is at VREFN in reset and was raised");
        if (((~last_p & p_ref) | (~last_n & n_ref)) & ~SPLIT)
            fail("an unsplit group went from VREFN to VREFP");
        if (((~last_p & p_ref) | (~last_n & n_ref)) & UPPER_HALF)
            fail("a VREFP half went from VREFN to VREFP");
    end
endtask

always @(posedge clk)
    if (!rst) begin
        if (track !== (phase == FRAME - 1 || phase <= 1))
            fail("track is wrong");
        if (boost !== (phase == 0 || phase == 1))
            fail("boost is wrong");
        if (valid !== (phase == FRAME - 1 && edges > 0))
            fail("valid is wrong");
        if (phase == FRAME - 1 || phase <= 2) begin
            if (p_ref !== RESET || n_ref !== RESET)
                fail("the bottom plates are not in reset");
        end else
            check_step(phase - 2);
        quiet = (valid && !last_valid) ? 0 : quiet + 1;
        last_p = p_ref;
        last_n = n_ref;
        last_valid = valid;

        if (quiet > 2 * FRAME) begin
            fail("no new code for two frames");
            finish_run;
        end
    end

// ------------------------------------------------------------------------------
// Inputs and codes
// ------------------------------------------------------------------------------
// Without plusargs the centre of every code is converted and checked. With
// +inputs=FILE the inputs in FILE (LSB, one a line) are converted and their
// codes written to +codes=FILE (codes.txt by default).

reg [8 * 256 - 1:0] inputs_name;
reg [8 * 256 - 1:0] codes_name;
integer from_file;
integer inputs_file;
integer codes_file;
integer expected;
integer have_input;

task fetch;
    integer count;
    begin
        if (from_file) begin
            count = $fscanf(inputs_file, " %f", input_lsb);
            if (count != 1 && !$feof(inputs_file)) begin
                fail("an input line is not a number");
                finish_run;
            end
            have_input = (count == 1);
        end else begin
            have_input = (frames < 256);
            expected   = frames;
            input_lsb  = frames - 127.5;
        end
    end
endtask

initial begin
    from_file = $value$plusargs("inputs=%s", inputs_name);
    if (from_file) begin
        inputs_file = $fopen(inputs_name, "r");
        if (inputs_file == 0) begin
            fail("the inputs file cannot be read");
            finish_run;
        end
        if (!$value$plusargs("codes=%s", codes_name))
            codes_name = "codes.txt";
        codes_file = $fopen(codes_name, "w");
    end

    fetch;
    repeat (2) @(negedge clk);
    #100 rst = 1'b0;

    while (have_input) begin
        @(posedge valid);
        #1;
        if (from_file)
            $fdisplay(codes_file, "%0d", code);
        else if (code !== expected)
            fail("wrong code");
        frames = frames + 1;
        fetch;
    end

    if (from_file)
        $fclose(codes_file);
    finish_run;
end

endmodule
