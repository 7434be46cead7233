// -----------------------------------------------------------------------------
// reset_test.sv  unknown outputs and registers of dll_ctrl after reset
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_test;

    localparam int PERIOD         = 2500;
    localparam int CYCLES         = 3000;
    localparam int OUTPUTS        = 22;
    localparam int UNKNOWN_CYCLES = 16;

    logic       clk_div = 1'b0;
    logic       rst_n;
    logic [7:0] samp;
    logic       vlo, vhi;
    logic       samp_dqs;
    logic [1:0] addr;
    logic [7:0] wdata;
    logic       wr;
    logic [7:0] rdata;
    logic [1:0] band;
    logic       preset, arm;
    logic [5:0] code;
    logic       locked, loss_of_lock, search_fail;
    logic       cal_en;

    dll_ctrl dut (.*);

    // REGISTERS, registers and register_name(), from the flops of the netlist
    `include "registers.svh"

    // -------------------------------------------------------------------------
    // Clock and stimulus
    // -------------------------------------------------------------------------
    always #(PERIOD / 2) clk_div = ~clk_div;

    // Tap samples and flags are unknown while the analog blocks power up
    task automatic unknown_loop();
        samp = 'x;
        vlo  = 1'bx;
        vhi  = 1'bx;
        samp_dqs = 1'bx;
    endtask

    task automatic unknown_bus();
        addr  = 'x;
        wdata = 'x;
        wr    = 1'bx;
    endtask

    task automatic idle_bus();
        addr  = 2'd0;
        wdata = 8'd0;
        wr    = 1'b0;
    endtask

    // After each release the bus idles and the tap samples and flags stay
    // unknown for UNKNOWN_CYCLES, inside the first preset settling. Then come
    // random tap words and flags, and now and then a register write.
    int unsigned seed = 7;
    int          released = 0;

    always @(negedge clk_div) begin
        if (rst_n !== 1'b1) begin
            released = 0;
        end else if (released < UNKNOWN_CYCLES) begin
            released++;
        end else begin
            samp  = 8'($urandom(seed));
            vlo   = ($urandom(seed) % 16) == 0;
            vhi   = ($urandom(seed) % 16) == 0;
            samp_dqs = 1'($urandom(seed));
            addr  = 2'($urandom(seed));
            wdata = 8'($urandom(seed)) | 8'h01;
            wr    = ($urandom(seed) % 32) == 0;
        end
    end

    // -------------------------------------------------------------------------
    // Unknown outputs and registers at every rising edge from the first reset on
    // -------------------------------------------------------------------------
    logic [OUTPUTS-1:0]   outputs, outputs_seen;
    logic [REGISTERS-1:0] registers_seen;
    logic                 checking = 1'b0;
    int                   edges = 0;
    int                   unknown_input_edges = 0;

    assign outputs = {rdata, band, preset, arm, code, locked, loss_of_lock, search_fail, cal_en};

    function automatic string output_name(int k);
        if (k >= 14) return $sformatf("rdata[%0d]", k - 14);
        if (k >= 12) return $sformatf("band[%0d]", k - 12);
        if (k == 11) return "preset";
        if (k == 10) return "arm";
        if (k >= 4)  return $sformatf("code[%0d]", k - 4);
        if (k == 3)  return "locked";
        if (k == 2)  return "loss_of_lock";
        if (k == 1)  return "search_fail";
        return "cal_en";
    endfunction

    always @(posedge clk_div) if (checking) begin
        edges++;
        if (rst_n === 1'b1 && $isunknown({samp, vlo, vhi, samp_dqs})) unknown_input_edges++;
        for (int k = 0; k < OUTPUTS; k++) begin
            if ($isunknown(outputs[k]) && !outputs_seen[k]) begin
                outputs_seen[k] = 1'b1;
                $display("unknown output %s at %0t", output_name(k), $time);
            end
        end
        for (int k = 0; k < REGISTERS; k++) begin
            if ($isunknown(registers[k]) && !registers_seen[k]) begin
                registers_seen[k] = 1'b1;
                $display("unknown register %s at %0t", register_name(k), $time);
            end
        end
    end

    initial begin
        outputs_seen   = '0;
        registers_seen = '0;
        unknown_loop();
        unknown_bus();
        rst_n = 1'bx;
        #(PERIOD / 4) rst_n = 1'b0;
        checking = 1'b1;
        repeat (3) @(posedge clk_div);
        #(PERIOD / 8) rst_n = 1'b1;
        idle_bus();
        repeat (CYCLES) @(posedge clk_div);

        // a second reset, asserted and released away from the clock edges
        #(PERIOD / 3) rst_n = 1'b0;
        unknown_loop();
        unknown_bus();
        repeat (2) @(posedge clk_div);
        #(PERIOD / 5) rst_n = 1'b1;
        idle_bus();
        repeat (CYCLES) @(posedge clk_div);

        $display("reset_edges = %0d", edges);
        $display("reset_unknown_input_edges = %0d", unknown_input_edges);
        $display("reset_unknown_bits = %0d", $countones(outputs_seen) + $countones(registers_seen));
        $finish;
    end

endmodule
