`timescale 1ns / 1ps

module register_tb;

    logic       clk = 1'b0, reg_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic       locked, cal_error, quad_error, osc_en, boost, pd, hold;
    logic [3:0] band;
    logic [1:0] icp_scale;

    // The oscillator gives no edges, so every count window reads zero.
    herqua_logic dut (
        .clk, .rst_n, .fb_half(1'b0), .qsign(1'b0), .phase_ok(1'b1),
        .reg_clk, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .locked, .cal_error, .quad_error, .band, .osc_en, .boost, .pd, .hold, .icp_scale
    );

    // CLOCKS
    // clk is ref/2 at a 250 MHz reference with its first reference edge at 1 ns, as in herqua.ip, and reg_clk is
    // the 25 MHz host clock. clk rises at 5 ns and reg_clk at 20 ns, so the two never share an edge.
    initial begin
        #1.0;
        forever #4.0 clk = !clk;
    end
    always #20.0 reg_clk = !reg_clk;

    // REGISTER PORT

    // The port is driven at the next falling edge of reg_clk, found from the time rather than by waiting on the
    // edge. A command that ends on a falling edge would otherwise race the clock for it.
    task automatic access(input logic write, input logic [3:0] address, input logic [7:0] data);
        #(40 - $time % 40);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = write;
        #40;
        reg_we = 1'b0;
        if (!write)
            $display("read %h %h", address, reg_rdata);
    endtask

    // SEQUENCE FILE

    initial begin : run
        string          path, command;
        logic [8*256:1] rest;
        int             file, fields, address, data, delay;

        // Start 1 ns in, so that every reset is a falling edge that the fb_half flops see.
        #1;
        if (!$value$plusargs("sequence=%s", path))
            $fatal(1, "error: no +sequence=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "error: cannot open %s", path);

        while ($fscanf(file, "%s", command) == 1) begin
            if (command[0] == "#")
                fields = $fgets(rest, file);
            else if (command == "reset") begin
                // 110 ns puts the release after an access between the edges of both clocks.
                rst_n = 1'b0;
                #110 rst_n = 1'b1;
            end else if (command == "wait") begin
                if ($fscanf(file, "%d", delay) != 1)
                    $fatal(1, "error: wait without a time in ns");
                #(delay);
            end else if (command == "write") begin
                if ($fscanf(file, "%h %h", address, data) != 2)
                    $fatal(1, "error: write without an address and data");
                access(1'b1, address[3:0], data[7:0]);
            end else if (command == "read") begin
                if ($fscanf(file, "%h", address) != 1)
                    $fatal(1, "error: read without an address");
                access(1'b0, address[3:0], 8'h00);
            end else
                $fatal(1, "error: unknown command %s", command);
        end
        $display("end");
        $finish;
    end

endmodule
