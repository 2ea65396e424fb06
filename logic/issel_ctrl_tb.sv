`timescale 1ps/1ps

module issel_ctrl_tb;

    // 32.768 kHz system clock, in ps
    localparam longint HALF_PERIOD = 15258789;
    localparam longint PERIOD = 2 * HALF_PERIOD;

    // first pin of a skewed change, ahead of the swept clock edge
    localparam longint LEAD = 2500000;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic S1 = 1'b0;
    logic S2 = 1'b0;
    logic [2:0] EN;

    issel_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .S1(S1),
        .S2(S2),
        .EN(EN)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    int failures = 0;
    int checks = 0;
    int cases = 0;
    bit checking = 1'b0;
    string case_name = "start-up";

    // EN values the current case may show
    logic [7:0] allowed = 8'hff;

    function automatic logic [2:0] enables(input logic [1:0] code);
        case (code)
            2'b00: return 3'b000;
            2'b01: return 3'b001;
            2'b10: return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    // reference model
    // sampled holds the pin codes of the last four rising edges, and a code
    // sampled on two successive edges is loaded on the second edge after them
    logic [1:0] sampled [0:3];
    logic [2:0] model_en = 3'b000;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            for (int i = 0; i < 4; i++)
                sampled[i] = 2'b00;
            model_en = 3'b000;
        end else begin
            for (int i = 3; i > 0; i--)
                sampled[i] = sampled[i - 1];
            sampled[0] = {S2, S1};
            if (sampled[3] == sampled[2])
                model_en = enables(sampled[2]);
        end
    end

    function automatic logic [7:0] pair_mask(input logic [1:0] first, input logic [1:0] second);
        pair_mask = 8'h00;
        pair_mask[enables(first)] = 1'b1;
        pair_mask[enables(second)] = 1'b1;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us, %s: %s (EN %b, model %b, S2 S1 %b%b, RST_N %b)",
                 $realtime / 1.0e6, case_name, what, EN, model_en, S2, S1, RST_N);
    endtask

    task automatic expect_en(input logic [2:0] value, input string what);
        checks++;
        if (EN !== value)
            fail($sformatf("%s, expected EN %b", what, value));
    endtask

    // edge bookkeeping
    longint last_edge = -1;
    longint last_reset = -1;
    int edge_count = 0;

    always @(posedge CLK) begin
        last_edge = $time;
        edge_count++;
    end

    always @(negedge RST_N)
        last_reset = $time;

    // every EN change
    always @(EN) begin
        if (checking) begin
            checks++;
            if ($isunknown(EN))
                fail("EN unknown");
            else begin
                if (EN !== model_en)
                    fail("EN differs from the model");
                if (!allowed[EN])
                    fail("EN outside the old and new codes");
                if ($time != last_edge && $time != last_reset)
                    fail("EN changed away from a clock edge or reset");
            end
        end
    end

    // cycle by cycle
    always @(negedge CLK) begin
        if (checking) begin
            checks++;
            if (EN !== model_en)
                fail("EN differs from the model at the falling edge");
        end
    end

    // pin drive
    // a pin edge on a rising clock edge would race the flops in the simulator,
    // so stimuli are kept off those edges and one that lands on an edge fails
    task automatic stimulus_off_edge();
        if ($time >= HALF_PERIOD && ($time - HALF_PERIOD) % PERIOD == 0)
            fail("stimulus on a rising clock edge");
    endtask

    task automatic drive_pins(input logic [1:0] code);
        stimulus_off_edge();
        {S2, S1} = code;
    endtask

    task automatic drive_s1(input logic value);
        stimulus_off_edge();
        S1 = value;
    endtask

    task automatic drive_s2(input logic value);
        stimulus_off_edge();
        S2 = value;
    endtask

    // load a code and wait for EN, ending on a falling edge
    task automatic settle(input logic [1:0] code);
        allowed = 8'hff;
        @(negedge CLK);
        #(PERIOD / 4);
        drive_pins(code);
        repeat (5) @(posedge CLK);
        @(negedge CLK);
        expect_en(enables(code), "code not loaded after five edges");
    endtask

    // pins changed together
    task automatic together_case(input logic [1:0] old_code, input logic [1:0] new_code,
                                 input longint phase);
        case_name = $sformatf("together %b->%b, %0.3f ns after an edge",
                              old_code, new_code, phase / 1000.0);
        cases++;
        settle(old_code);
        allowed = pair_mask(old_code, new_code);

        @(posedge CLK);
        #(phase);
        drive_pins(new_code);

        for (int edge_index = 0; edge_index < 4; edge_index++) begin
            @(posedge CLK);
            @(negedge CLK);
            if (edge_index < 3)
                expect_en(enables(old_code), $sformatf("loaded early, edge %0d", edge_index));
            else
                expect_en(enables(new_code), "not loaded on the fourth edge");
        end
    endtask

    // skewed pin edges
    // the first pin moves LEAD ahead of a rising edge and the second one at
    // offset from that edge, and an intermediate code is a legal EN value only
    // when two or more rising edges fall between the pin edges, because it is
    // then sampled twice and agrees with itself
    task automatic skew_case(input logic [1:0] old_code, input logic [1:0] new_code,
                             input bit s2_first, input longint offset);
        logic [1:0] middle;
        logic [7:0] legal;
        int straddled;
        int counted;

        case_name = $sformatf("skew %b->%b, %s first, second edge at %0.3f ns from a clock edge",
                              old_code, new_code, s2_first ? "S2" : "S1", offset / 1000.0);
        cases++;
        middle = s2_first ? {new_code[1], old_code[0]} : {old_code[1], new_code[0]};
        straddled = offset > 0 ? int'((offset - 1) / PERIOD) + 1 : 0;

        settle(old_code);
        legal = pair_mask(old_code, new_code);
        if (straddled >= 2)
            legal[enables(middle)] = 1'b1;
        allowed = legal;

        @(posedge CLK);
        #(PERIOD - LEAD);
        if (s2_first)
            drive_s2(new_code[1]);
        else
            drive_s1(new_code[0]);
        counted = edge_count;

        #(LEAD + offset);
        if (s2_first)
            drive_s1(new_code[0]);
        else
            drive_s2(new_code[1]);
        counted = edge_count - counted;

        checks++;
        if (counted != straddled)
            fail($sformatf("stimulus straddles %0d edges, %0d expected", counted, straddled));

        for (int edge_index = 0; edge_index < 4; edge_index++) begin
            @(posedge CLK);
            @(negedge CLK);
            if (edge_index == 2 && old_code != new_code) begin
                checks++;
                if (EN === enables(new_code))
                    fail("new code loaded before the fourth edge");
                if (straddled < 2)
                    expect_en(enables(old_code), "old code lost before the fourth edge");
            end
            if (edge_index == 3)
                expect_en(enables(new_code), "not loaded on the fourth edge");
        end
    endtask

    // reset in the middle of a load
    // stage 0 asserts RST_N before the first edge that samples the new code,
    // and stage n asserts it after the nth such edge
    task automatic reset_case(input logic [1:0] old_code, input logic [1:0] new_code,
                              input int stage, input bit long_hold, input logic [1:0] final_code);
        case_name = $sformatf("reset %b->%b at stage %0d, %s hold, pins %b at release",
                              old_code, new_code, stage, long_hold ? "long" : "short",
                              final_code);
        cases++;
        settle(old_code);
        allowed = pair_mask(old_code, new_code);

        @(posedge CLK);
        #(PERIOD / 4);
        drive_pins(new_code);

        repeat (stage) @(posedge CLK);
        #(PERIOD / 3);
        allowed = pair_mask(2'b00, 2'b00);
        RST_N = 1'b0;
        #1;
        expect_en(3'b000, "EN not cleared as RST_N falls");

        if (long_hold) begin
            #(PERIOD / 3);
            drive_pins(final_code);
            repeat (4) begin
                @(posedge CLK);
                @(negedge CLK);
                expect_en(3'b000, "EN left 000 with RST_N low");
            end
            @(posedge CLK);
            #(PERIOD / 3);
        end else
            #(PERIOD / 5);

        RST_N = 1'b1;
        allowed = pair_mask(2'b00, final_code);

        for (int edge_index = 0; edge_index < 4; edge_index++) begin
            @(posedge CLK);
            @(negedge CLK);
            if (edge_index < 3)
                expect_en(3'b000, $sformatf("loaded early after release, edge %0d", edge_index));
            else
                expect_en(enables(final_code), "not loaded on the fourth edge after release");
        end
    endtask

    // swept offsets of the second pin edge, in ps
    longint offsets [$];

    task automatic add_both_sides(input longint offset);
        offsets.push_back(-offset);
        offsets.push_back(offset);
    endtask

    initial begin
        for (longint step = -2000; step <= 2000; step += 100)
            if (step != 0)
                offsets.push_back(step * 1000);
        add_both_sides(50000);
        add_both_sides(20000);
        add_both_sides(10000);
        add_both_sides(5000);
        add_both_sides(1000);
        add_both_sides(100);
        add_both_sides(10);
        add_both_sides(1);
        offsets.push_back(PERIOD - 1000000);
        offsets.push_back(PERIOD + 1000000);
        offsets.push_back(PERIOD + HALF_PERIOD);
        offsets.push_back(2 * PERIOD + 1000000);
        offsets.push_back(3 * PERIOD + HALF_PERIOD);
    end

    // watchdog
    initial begin
        #(64'd5_000_000_000_000);
        $display("issel_ctrl_tb: watchdog at %0.3f ms, bench stopped", $realtime / 1.0e9);
        $fatal(1, "watchdog");
    end

    initial begin
        int group_cases;
        longint phases [3];

        // power-on reset
        #1000;
        RST_N = 1'b0;
        checking = 1'b1;
        #1;
        expect_en(3'b000, "EN not cleared by the first reset");
        #(2 * PERIOD + PERIOD / 3);
        RST_N = 1'b1;

        // pins changed together
        phases[0] = 1000;
        phases[1] = HALF_PERIOD;
        phases[2] = PERIOD - 1000;
        group_cases = cases;
        for (int old_code = 0; old_code < 4; old_code++)
            for (int new_code = 0; new_code < 4; new_code++)
                foreach (phases[p])
                    together_case(old_code, new_code, phases[p]);
        $display("pins together: %0d cases", cases - group_cases);

        // skew sweep, both pins flipped, then one pin
        group_cases = cases;
        for (int old_code = 0; old_code < 4; old_code++)
            for (int new_code = 0; new_code < 4; new_code++)
                if ((old_code ^ new_code) == 3)
                    foreach (offsets[i]) begin
                        skew_case(old_code, new_code, 1'b0, offsets[i]);
                        skew_case(old_code, new_code, 1'b1, offsets[i]);
                    end
        for (int old_code = 0; old_code < 4; old_code++)
            for (int new_code = 0; new_code < 4; new_code++)
                if ((old_code ^ new_code) == 1 || (old_code ^ new_code) == 2)
                    foreach (offsets[i])
                        skew_case(old_code, new_code, (old_code ^ new_code) == 1, offsets[i]);
        $display("skew sweep: %0d cases, %0d offsets", cases - group_cases, offsets.size());

        // reset during a load
        group_cases = cases;
        for (int old_code = 0; old_code < 4; old_code++)
            for (int new_code = 0; new_code < 4; new_code++)
                for (int stage = 0; stage <= 4; stage++) begin
                    reset_case(old_code, new_code, stage, 1'b0, new_code);
                    for (int final_code = 0; final_code < 4; final_code++)
                        reset_case(old_code, new_code, stage, 1'b1, final_code);
                end
        $display("reset during a load: %0d cases", cases - group_cases);

        checking = 1'b0;
        $display("cases run: %0d", cases);
        $display("checks made: %0d", checks);
        $display("simulated: %0.3f s", $realtime / 1.0e12);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
