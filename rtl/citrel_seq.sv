// citrel wake-up sequencer

module citrel_seq (
    input  logic clk,
    input  logic en,
    input  logic biasok,
    output logic frst,
    output logic ready
);

    localparam int unsigned RESET_CYCLES = 64;
    localparam int unsigned READY_CYCLES = 128;

    logic       arm_n;
    logic [1:0] sync;
    logic       run_n;
    logic [6:0] count;

    // hold everything in reset while disabled or unbiased
    assign arm_n = en & biasok;

    // release the reset on a clock edge
    always_ff @(posedge clk or negedge arm_n) begin
        if (!arm_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end
    assign run_n = sync[1];

    // count the reset and settling windows, then stop
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count <= '0;
            frst  <= 1'b1;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 7'd1;
            if (count == 7'(RESET_CYCLES - 1)) frst  <= 1'b0;
            if (count == 7'(READY_CYCLES - 1)) ready <= 1'b1;
        end
    end

endmodule
