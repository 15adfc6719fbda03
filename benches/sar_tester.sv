// bench-side tester: threshold bisection of one stimulus over twelve frames
module sar_tester (
    input  logic        clk,
    input  logic [8:0]  din,
    output logic [17:0] code,
    output logic [27:0] dout
);
    localparam int STEPS = 12;

    logic       reset, port_mode, decision, done;
    logic [4:0] stimulus;
    assign {reset, port_mode, stimulus, decision, done} = din;

    logic        track, start, test_mode, code_sdi, code_load, finished, apply;
    logic [11:0] probe;
    logic        last_decision;
    logic [11:0] step;
    logic [3:0]  count;
    logic [1:0]  phase;
    logic [4:0]  shifted;
    logic        waiting, converted;
    assign dout = {track, start, test_mode, code_sdi, code_load, finished, stimulus, count, last_decision, probe};

    // stimulus 0 is the reset state, 1 to 9 switch P side C8 to C0, 10 to 18 N side
    wire [17:0] serial = stimulus == 5'd0 ? 18'd0 : 18'd1 << (5'd18 - stimulus);

    always_ff @(posedge clk) begin
        if (reset) begin
            track <= 1'b0; start <= 1'b0; test_mode <= 1'b0; code_sdi <= 1'b0; code_load <= 1'b0;
            finished <= 1'b0; probe <= 12'd2048; step <= 12'd1024; count <= '0;
            phase <= 2'd3; shifted <= '0; waiting <= 1'b0; converted <= 1'b0; last_decision <= 1'b0;
        end else if (finished) begin
            track <= 1'b0; start <= 1'b0; test_mode <= 1'b0;
        end else if (!port_mode) begin
            direct_frame();
        end else begin
            port_frame();
        end
    end

    // as in the logic's test frame, the stimulus reaches the bottom plates half a clock after
    // the switches open and leaves them at the rising edge after the decision
    wire window = !port_mode && !reset && !finished && (phase == 2'd1 || phase == 2'd2);

    always_ff @(negedge clk)
        apply <= window;
    assign code = window && apply ? serial : 18'd0;

    task automatic record(input logic result);
        last_decision <= result;
        probe <= result ? probe - step : probe + step;
        step  <= step >> 1;
        count <= count + 1'b1;
        if (count == 4'(STEPS - 1))
            finished <= 1'b1;
    endtask

    // clock 0 tracks, clock 1 opens, clock 2 decides, the next clock 0 records
    task automatic direct_frame();
        case (phase)
            2'd0: begin track <= 1'b0; phase <= 2'd1; end
            2'd1: phase <= 2'd2;
            2'd2: begin track <= 1'b1; phase <= 2'd0; record(decision); end
            default: begin track <= 1'b1; phase <= 2'd0; end
        endcase
    endtask

    // one normal conversion, then the code shifted in with test mode low, then frames read at done
    task automatic port_frame();
        if (!converted) begin
            if (!waiting) begin
                start   <= 1'b1;
                waiting <= 1'b1;
            end else begin
                start <= 1'b0;
                if (done) begin
                    waiting   <= 1'b0;
                    converted <= 1'b1;
                end
            end
        end else if (shifted < 5'd18) begin
            code_load <= 1'b1;
            code_sdi  <= serial[5'd17 - shifted];
            shifted   <= shifted + 1'b1;
        end else if (shifted == 5'd18) begin
            code_load <= 1'b0;
            code_sdi  <= 1'b0;
            shifted   <= shifted + 1'b1;
        end else if (shifted == 5'd19) begin
            test_mode <= 1'b1;
            start     <= 1'b1;
            waiting   <= 1'b1;
            shifted   <= shifted + 1'b1;
        end else if (start) begin
            start <= 1'b0;
        end else if (waiting && done) begin
            waiting <= 1'b0;
            record(decision);
        end else if (!waiting) begin
            start   <= 1'b1;
            waiting <= 1'b1;
        end
    endtask

endmodule
