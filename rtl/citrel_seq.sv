// citrel wake-up sequencer

module citrel_seq (
    input  logic clk,
    input  logic en,
    input  logic biasok,
    output logic frst,
    output logic settle,
    output logic ready
);

    localparam int unsigned RESET_CYCLES = 96;
    localparam int unsigned SETTLE_CYCLES = 20;
    localparam int unsigned READY_CYCLES = 190;

    logic       arm_n;
    logic [1:0] sync;
    logic       run_n;
    logic [7:0] count;
    logic       clk_on;
    logic       gclk;

    // hold everything in reset while disabled or unbiased
    assign arm_n = en & biasok;

    // stop the clock once READY is high
    // The counter holds from then on, and a free-running 1 MHz clock in its flops would
    // only couple edges into the charge amplifier through the supply and the substrate.
    // The latch is open while clk is low, so gclk never carries a shortened pulse. A
    // restart clears READY without a clock, which opens the gate again.
    always_latch begin
        if (!clk) clk_on = !ready;
    end
    assign gclk = clk & clk_on;

    // release the reset on a clock edge
    always_ff @(posedge gclk or negedge arm_n) begin
        if (!arm_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end
    assign run_n = sync[1];

    // count the reset, settling and waiting windows, then stop
    always_ff @(posedge gclk or negedge run_n) begin
        if (!run_n) begin
            count  <= '0;
            frst   <= 1'b1;
            settle <= 1'b0;
            ready  <= 1'b0;
        end else if (!ready) begin
            count <= count + 8'd1;
            if (count == 8'(RESET_CYCLES - 1)) begin
                frst   <= 1'b0;
                settle <= 1'b1;
            end
            if (count == 8'(RESET_CYCLES + SETTLE_CYCLES - 1)) settle <= 1'b0;
            if (count == 8'(READY_CYCLES - 1)) ready <= 1'b1;
        end
    end

endmodule
