`timescale 1ns / 1ps

module por_sync_tb;

    localparam real PERIOD = 390.625;
    localparam int RELEASE_EDGES = 4;

    logic clk = 1'b0;
    logic por_ok;
    logic clock_on = 1'b1;
    wire rst_n;

    int failures = 0;
    int checks = 0;
    int edges_since_ok = 0;

    por_sync dut (.clk(clk), .por_ok(por_ok), .rst_n(rst_n));

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // reference model: released once four rising edges have passed with por_ok high
    always @(posedge clk or negedge por_ok)
        if (!por_ok)
            edges_since_ok <= 0;
        else if (edges_since_ok < RELEASE_EDGES)
            edges_since_ok <= edges_since_ok + 1;

    function automatic logic expected();
        return por_ok && edges_since_ok >= RELEASE_EDGES;
    endfunction

    task automatic check(string where);
        checks++;
        if ($isunknown(rst_n) || $isunknown(por_ok)) begin
            failures++;
            $display("FAIL %s at %0t ns: rst_n is %b", where, $time, rst_n);
        end else if (rst_n !== expected()) begin
            failures++;
            $display("FAIL %s at %0t ns: rst_n %b, expected %b after %0d edges", where, $time, rst_n, expected(), edges_since_ok);
        end
    endtask

    // sample away from the active edge, and right after every change of por_ok
    always @(negedge clk) check("clock");
    always @(por_ok) #1 check("por_ok change");
    always @(rst_n) if ($isunknown(rst_n) && $time > 0) begin
        failures++;
        $display("FAIL unknown rst_n at %0t ns", $time);
    end

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    initial begin
        // reset test: por_ok settles low from unknown, and rst_n must follow at once
        #0.1 por_ok = 1'b0;
        #1 check("power-up");
        wait_edges(3);

        // release after exactly four edges, por_ok rising mid-cycle
        por_ok = 1'b1;
        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            @(posedge clk);
            #1 check($sformatf("release edge %0d", edge_count));
        end

        // asynchronous assert between edges
        @(negedge clk);
        #37 por_ok = 1'b0;
        #2 if (rst_n !== 1'b0) begin
            failures++;
            $display("FAIL assert waited for the clock at %0t ns", $time);
        end
        wait_edges(2);

        // a low pulse shorter than a clock period restarts the count
        por_ok = 1'b1;
        wait_edges(6);
        @(posedge clk);
        #20 por_ok = 1'b0;
        #50 por_ok = 1'b1;
        wait_edges(6);

        // assert with the clock stopped, and stay asserted until it runs again
        @(negedge clk);
        clock_on = 1'b0;
        #100 por_ok = 1'b0;
        #100 por_ok = 1'b1;
        #(3 * PERIOD) check("clock stopped");
        clock_on = 1'b1;
        wait_edges(6);

        // por_ok rising on a clock edge is counted on one side or the other, never unknown
        @(posedge clk) por_ok = 1'b0;
        @(posedge clk) por_ok = 1'b1;
        wait_edges(6);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
