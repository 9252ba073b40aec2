// Return order at the cam bench's host pins, with every matchline reading a hit
`timescale 1ns/1ps

module cam_host_returns;
    logic [15:0] match_in = '1;
    logic [31:0] pins_high, pins_middle;
    logic [22:0] pins_low;

    cam_cosim host (.match_in, .pins_high, .pins_middle, .pins_low);

    wire  [31:0] lines = {host.sl_in_pin, host.slb_in_pin};
    logic [31:0] previous = '0;
    real  pre_rise = -1.0;
    real  pre_fall = -1.0;
    real  line_fall = -1.0;
    real  least_lead = 1.0e9;
    real  least_precharge = 1.0e9;
    int   returns = 0;

    // A search line that falls after pre_n, before pre_n rises again, counts as a negative lead.
    always @(lines) begin
        if (|(previous & ~lines)) begin
            line_fall = $realtime;
            if (!host.pre_n_pin && pre_fall > pre_rise && pre_rise >= 0.0)
                least_lead = (pre_fall - line_fall < least_lead) ? pre_fall - line_fall : least_lead;
        end
        previous = lines;
    end

    always @(posedge host.pre_n_pin) begin
        if (pre_fall >= 0.0 && $realtime - pre_fall < least_precharge)
            least_precharge = $realtime - pre_fall;
        pre_rise = $realtime;
    end

    always @(negedge host.pre_n_pin) begin
        pre_fall = $realtime;
        if (line_fall > pre_rise && pre_rise >= 0.0) begin
            returns++;
            if (pre_fall - line_fall < least_lead)
                least_lead = pre_fall - line_fall;
        end
    end

    initial begin
        wait (host.index == host.OPERATIONS);
        #20;
        $display("returns = %0d", returns);
        $display("lead_ns = %.3f", least_lead);
        $display("precharge_ns = %.3f", least_precharge);
        $finish;
    end

    initial begin
        #10000;
        $fatal(1, "the host did not finish its operations");
    end
endmodule
