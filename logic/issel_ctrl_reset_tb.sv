`timescale 1ps/1ps

module issel_ctrl_reset_tb;

    localparam longint HALF_PERIOD = 15258789;
    localparam longint PERIOD = 2 * HALF_PERIOD;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;

    // one instance per pin code, pins set from time 0
    logic [3:0] s1_pins = 4'b1010;
    logic [3:0] s2_pins = 4'b1100;
    logic [11:0] enables;

    for (genvar i = 0; i < 4; i++) begin : state
        issel_ctrl dut (
            .CLK(CLK),
            .RST_N(RST_N),
            .S1(s1_pins[i]),
            .S2(s2_pins[i]),
            .EN(enables[3 * i +: 3])
        );
    end

    always #(HALF_PERIOD) CLK = ~CLK;

    int samples = 0;
    int unknowns = 0;
    bit counting = 1'b0;

    // Icarus 12 and 13 return 1 from $isunknown of a variable part-select
    // whatever its bits, so each EN is copied to a plain variable first
    task automatic sample(input string moment);
        logic [2:0] value;

        for (int i = 0; i < 4; i++) begin
            value = enables[3 * i +: 3];
            samples++;
            if ($isunknown(value)) begin
                unknowns++;
                $display("UNKNOWN at %0.3f us, %s: instance %0d, EN %b, S2 S1 %b%b, RST_N %b",
                         $realtime / 1.0e6, moment, i, value, s2_pins[i], s1_pins[i], RST_N);
            end
        end
    endtask

    always @(CLK)
        if (counting)
            sample(CLK ? "rising clock edge" : "falling clock edge");

    always @(enables)
        if (counting)
            sample("EN change");

    // walk every instance through the other codes, a few edges per code
    task automatic load_codes(input int edges_per_code);
        for (int step = 1; step < 4; step++) begin
            @(negedge CLK);
            #(PERIOD / 4);
            for (int i = 0; i < 4; i++) begin
                s1_pins[i] = ((i + step) & 1) != 0;
                s2_pins[i] = ((i + step) & 2) != 0;
            end
            repeat (edges_per_code) @(posedge CLK);
        end
    endtask

    // watchdog
    initial begin
        #(64'd1_000_000_000_000);
        $display("issel_ctrl_reset_tb: watchdog at %0.3f ms, bench stopped", $realtime / 1.0e9);
        $fatal(1, "watchdog");
    end

    initial begin
        // reset is asserted at 1 ns and sampling starts 1 ps later, after the
        // asynchronous clear has had its time step
        #1000;
        RST_N = 1'b0;
        #1;
        counting = 1'b1;
        sample("1 ps after the first reset");

        repeat (4) @(posedge CLK);
        #(PERIOD / 3);
        RST_N = 1'b1;

        load_codes(6);

        // second reset in the middle of a load
        @(negedge CLK);
        #(PERIOD / 4);
        for (int i = 0; i < 4; i++) begin
            s1_pins[i] = !s1_pins[i];
            s2_pins[i] = !s2_pins[i];
        end
        @(posedge CLK);
        #(PERIOD / 3);
        RST_N = 1'b0;
        #1;
        sample("1 ps after the second reset");
        repeat (3) @(posedge CLK);
        #(PERIOD / 3);
        RST_N = 1'b1;

        load_codes(2);
        load_codes(6);

        counting = 1'b0;
        $display("reset samples: %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
