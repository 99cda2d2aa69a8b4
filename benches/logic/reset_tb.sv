`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0, reg_clk = 1'b0, fb_half = 1'b0;
    logic       rst_n;
    logic       qsign = 1'b0, phase_ok = 1'b0;
    logic [3:0] reg_addr = 4'h4;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic       locked, cal_error, quad_error, osc_en, boost, pd, hold;
    logic [3:0] band;
    logic [1:0] icp_scale;

    herqua_logic dut (.*);

    // CLOCKS
    // reg_clk is unrelated to clk, and fb_half runs near its locked rate.
    always #4.000 clk = !clk;
    always #9.100 reg_clk = !reg_clk;
    always #3.950 fb_half = !fb_half;

    // UNKNOWN OUTPUTS
    localparam int OUTPUTS = 10;
    logic [OUTPUTS-1:0] unknown = '0;

    function automatic logic bad(logic [7:0] value);
        return $isunknown(value) != 0;
    endfunction

    task automatic sample();
        unknown |= {bad(reg_rdata), bad(locked), bad(cal_error), bad(quad_error),
                    bad(band), bad(osc_en), bad(boost), bad(pd), bad(hold), bad(icp_scale)};
    endtask

    initial begin
        // Reset with the clocks running, checked before release
        rst_n = 1'b0;
        #1;
        sample();
        repeat (4) @(posedge clk);
        #1 sample();

        // Release away from either clock edge, then hold the reset state
        #2.5 rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk);
            sample();
        end

        // Read every register after the release
        for (int address = 0; address < 16; address++) begin
            @(negedge reg_clk) reg_addr = address[3:0];
            @(posedge reg_clk) #1 sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0)
            $fatal(1, "outputs unknown after reset: %b", unknown);
        $finish;
    end

endmodule
