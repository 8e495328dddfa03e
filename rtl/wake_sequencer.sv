// Wake-up sequencer of the filter: releases the clamps, then the CMFB, then the integrator clocks, and flags ready.
module wake_sequencer #(
    parameter int CMFB_COUNT  = 1,   // seqclk cycles from release to cmfb_on
    parameter int CLOCK_COUNT = 8,   // from release to clk_on, about 200 ns after en
    parameter int READY_COUNT = 60   // from release to ready, after 1% settling at every corner
) (
    input  logic clk,                // seqclk, stopped while en is low
    input  logic en,
    output logic \release ,
    output logic cmfb_on,
    output logic clk_on,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_COUNT);

    logic             armed;
    logic [WIDTH-1:0] count;

    // RESET SYNCHRONISER
    // en clears both stages at once and is released through them, so release is also the reset of everything below.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            armed    <= 1'b0;
            \release <= 1'b0;
        end else begin
            armed    <= 1'b1;
            \release <= armed;
        end
    end

    // CYCLE COUNTER
    always_ff @(posedge clk or negedge \release ) begin
        if (!\release )
            count <= '0;
        else if (!ready)
            count <= count + 1'b1;
    end

    // STAGED OUTPUTS
    always_ff @(posedge clk or negedge \release ) begin
        if (!\release ) begin
            cmfb_on <= 1'b0;
            clk_on  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            if (count == WIDTH'(CMFB_COUNT - 1))
                cmfb_on <= 1'b1;
            if (count == WIDTH'(CLOCK_COUNT - 1))
                clk_on <= 1'b1;
            if (count == WIDTH'(READY_COUNT - 1))
                ready <= 1'b1;
        end
    end

endmodule
