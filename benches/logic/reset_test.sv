// -----------------------------------------------------------------------------
// reset_test.sv  unknown outputs of dll_ctrl after reset
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_test;

    localparam int PERIOD  = 2500;
    localparam int CYCLES  = 3000;
    localparam int OUTPUTS = 21;

    logic       clk_div = 1'b0;
    logic       rst_n;
    logic [7:0] samp;
    logic       vlo, vhi;
    logic [1:0] addr;
    logic [7:0] wdata;
    logic       wr;
    logic [7:0] rdata;
    logic [1:0] band;
    logic       preset, arm;
    logic [5:0] code;
    logic       locked, loss_of_lock, search_fail;

    dll_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Clock and stimulus
    // -------------------------------------------------------------------------
    always #(PERIOD / 2) clk_div = ~clk_div;

    // Inputs are unknown while reset is asserted, as the analog blocks power up
    task automatic unknown_inputs();
        samp  = 'x;
        vlo   = 1'bx;
        vhi   = 1'bx;
        addr  = 'x;
        wdata = 'x;
        wr    = 1'bx;
    endtask

    // Random tap words and flags, and now and then a register write
    int unsigned seed = 7;

    always @(negedge clk_div) if (rst_n === 1'b1) begin
        samp  = 8'($urandom(seed));
        vlo   = ($urandom(seed) % 16) == 0;
        vhi   = ($urandom(seed) % 16) == 0;
        addr  = 2'($urandom(seed));
        wdata = 8'($urandom(seed)) | 8'h01;
        wr    = ($urandom(seed) % 32) == 0;
    end

    // -------------------------------------------------------------------------
    // Unknown outputs at every rising edge from the first reset on
    // -------------------------------------------------------------------------
    logic [OUTPUTS-1:0] outputs, seen;
    logic               checking = 1'b0;
    int                 edges = 0;

    assign outputs = {rdata, band, preset, arm, code, locked, loss_of_lock, search_fail};

    function automatic string name(int k);
        if (k >= 13) return $sformatf("rdata[%0d]", k - 13);
        if (k >= 11) return $sformatf("band[%0d]", k - 11);
        if (k == 10) return "preset";
        if (k == 9)  return "arm";
        if (k >= 3)  return $sformatf("code[%0d]", k - 3);
        if (k == 2)  return "locked";
        if (k == 1)  return "loss_of_lock";
        return "search_fail";
    endfunction

    always @(posedge clk_div) if (checking) begin
        edges++;
        for (int k = 0; k < OUTPUTS; k++) begin
            if ($isunknown(outputs[k]) && !seen[k]) begin
                seen[k] = 1'b1;
                $display("unknown %s at %0t", name(k), $time);
            end
        end
    end

    initial begin
        seen = '0;
        unknown_inputs();
        rst_n = 1'bx;
        #(PERIOD / 4) rst_n = 1'b0;
        checking = 1'b1;
        repeat (3) @(negedge clk_div);
        rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk_div);

        // a second reset, asserted and released away from the clock edges
        #(PERIOD / 3) rst_n = 1'b0;
        unknown_inputs();
        repeat (2) @(posedge clk_div);
        #(PERIOD / 5) rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk_div);

        $display("reset_edges = %0d", edges);
        $display("reset_unknown = %0d", $countones(seen));
        $finish;
    end

endmodule
