// Self-checking testbench of sar_logic around the real-number model. It prints "failures = N"
// and a line for every failed check. The model starts from +params= (an ideal converter); the
// test-mode section sets a ratio error, an offset and a noise of its own on the model.
`timescale 1ns / 1ps

module logic_bench;

    `include "bench_frame.svh"

    int failures = 0;
    int checks = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Returns 1 ns into the next cycle of the frame counter that has the given number
    task automatic wait_cycle(input logic [3:0] number);
        do begin
            @(posedge clk);
            #1;
        end while (adc.conversion.cycle != number);
    endtask

    function automatic int expected_code(real difference);
        real position = $floor((difference + 0.8) / LSB);
        if (position < 0.0)
            return 0;
        if (position > 1023.0)
            return 1023;
        return int'(position);
    endfunction

    task automatic check_conversion(input real difference);
        int result;
        convert(difference, result);
        check(result == expected_code(difference),
              $sformatf("%.6f V converts to %0d, not %0d", difference, result,
                        expected_code(difference)));
    endtask

    // Frame rhythm: valid only in cycle 15, and there after every conversion frame and never
    // after a test frame or a frame of the start-up hold; the test outputs stay low from one
    // cycle after a test frame on
    logic frame_tested = 1'b0;
    logic frame_held = 1'b0;
    logic was_testing = 1'b0;
    always @(negedge clk) begin
        if (rst_n) begin
            if (adc.conversion.cycle == 4'd14) begin
                frame_tested = adc.conversion.testing;
                frame_held = adc.conversion.holding;
            end
            if (adc.conversion.cycle == 4'd15)
                check(valid === (!frame_tested && !frame_held),
                      $sformatf("valid %b after a frame with testing %b, holding %b", valid,
                                frame_tested, frame_held));
            else
                check(valid === 1'b0, "valid outside cycle 15");
            if (!adc.conversion.testing && !was_testing)
                check(test_bit === 1'b0 && test_phase === 1'b0,
                      "test outputs active in a conversion");
        end
        was_testing = adc.conversion.testing;
    end

    // Fine array lines: the fine groups leave vfm and the coarse terminations share their node
    // only in the fine trials of a conversion frame (cycles 10 to 14); a test frame keeps the
    // fine groups on their lines from cycle 15 before it and never shares
    always @(negedge clk) begin
        if (rst_n) begin
            logic fine_trials;
            fine_trials = adc.conversion.cycle >= 4'd10 && adc.conversion.cycle <= 4'd14;
            if (adc.conversion.cycle == 4'd15)
                check(adc.fine_en === adc.conversion.testing && adc.share === 1'b0,
                      $sformatf("fine_en %b, share %b in cycle 15 before a frame with testing %b",
                                adc.fine_en, adc.share, adc.conversion.testing));
            else
                check(adc.fine_en === (adc.conversion.testing
                                       || (fine_trials && !adc.conversion.holding))
                      && adc.share === (!adc.conversion.testing && !adc.conversion.holding
                                        && fine_trials),
                      $sformatf("fine_en %b, share %b in cycle %0d with testing %b", adc.fine_en,
                                adc.share, adc.conversion.cycle, adc.conversion.testing));
        end
    end

    // Start-up hold: until the end of frame HOLD_FRAMES after reset the converter tracks and
    // samples in the usual cycles, and makes no trial and no test frame
    always @(negedge clk) begin
        if (rst_n && adc.conversion.holding) begin
            logic tracking;
            tracking = adc.conversion.cycle >= 4'd15 || adc.conversion.cycle <= 4'd4;
            check(adc.sample === tracking && adc.track === tracking && adc.comp_en === 1'b0
                  && adc.fine_en === 1'b0 && adc.share === 1'b0 && valid === 1'b0
                  && adc.coarse_p === 5'b10000 && adc.coarse_n === 5'b01111
                  && !adc.conversion.testing && test_bit === 1'b0 && test_phase === 1'b0,
                  $sformatf("start-up hold: sample %b, track %b, comp_en %b, coarse %b %b in cycle %0d",
                            adc.sample, adc.track, adc.comp_en, adc.coarse_p, adc.coarse_n,
                            adc.conversion.cycle));
        end
    end

    // Releases reset and counts the clock edges to the first valid: the first frame after
    // reset has 15 cycles, every other one 16
    localparam int HOLD_FRAMES = 12;
    localparam int FIRST_VALID_EDGE = 15 + 16 * HOLD_FRAMES;
    task automatic release_reset;
        int edges = 0;
        rst_n = 1'b1;
        do begin
            @(posedge clk);
            edges++;
            #1;
        end while (valid !== 1'b1 && edges < 2 * FIRST_VALID_EDGE);
        check(edges == FIRST_VALID_EDGE,
              $sformatf("first valid at clock edge %0d after reset, %0d expected", edges,
                        FIRST_VALID_EDGE));
    endtask

    // Test-mode stream as a tester reads it: every change of test_phase starts a frame, whose
    // five decisions come out on test_bit in that cycle and the four after it, MSB first
    int null_sum [2];
    int null_count [2];
    int bits_left = 0;
    int null_code;
    logic frame_a;
    logic last_phase = 1'b0;
    always @(negedge clk) begin
        if (bits_left > 0) begin
            null_code = 2 * null_code + test_bit;
            bits_left--;
            if (bits_left == 0) begin
                null_sum[frame_a ? 0 : 1] += null_code;
                null_count[frame_a ? 0 : 1]++;
            end
        end
        if (test_phase !== last_phase && adc.conversion.testing) begin
            check(bits_left == 0, "a test frame starts before the last one has five decisions");
            frame_a = test_phase;
            null_code = test_bit;
            bits_left = 4;
        end
        last_phase = test_phase;
    end

    // Test mode on a known ratio error e, the ratio being (1 + e) / 32, with an offset and noise
    // on the comparator. The P step is m = 32 e / (1 + e) fine steps, so the null points sit at
    // 16 + m - offset/step in A frames and 16 - m - offset/step in B frames, where step is one
    // N fine unit at the top plate, and D = A - B recovers e = D / (64 - D). The search
    // truncates, so with noise as dither the mean code lies half a code below its point.
    task automatic check_test_mode(input real ratio_error, input int pairs);
        real span, step, move, expected_a, expected_b, mean_a, mean_b, recovered;
        int result;
        span = 0.8 / 32.0 * (1.0 + ratio_error);
        adc.core.vfp = 0.55 + span / 2.0;
        adc.core.vfn = 0.55 - span / 2.0;
        adc.core.offset_v = 1.0e-3;
        adc.core.noise_v = 150.0e-6;
        step = adc.core.cap[1][10] * span / adc.core.total_cap(1);
        move = 32.0 * ratio_error / (1.0 + ratio_error);
        expected_a = 15.5 + move - adc.core.offset_v / step;
        expected_b = 15.5 - move - adc.core.offset_v / step;

        null_sum = '{0, 0};
        null_count = '{0, 0};
        test_mode = 1'b1;
        repeat (2 * pairs + 2) wait_cycle(4'd15);
        test_mode = 1'b0;
        repeat (2) wait_cycle(4'd15);

        check(null_count[0] >= pairs && null_count[1] >= pairs,
              $sformatf("%0d A and %0d B frames read, %0d each expected", null_count[0],
                        null_count[1], pairs));
        mean_a = null_sum[0] / real'(null_count[0] > 0 ? null_count[0] : 1);
        mean_b = null_sum[1] / real'(null_count[1] > 0 ? null_count[1] : 1);
        recovered = (mean_a - mean_b) / (64.0 - (mean_a - mean_b));
        $display("test mode: ratio error %.3f %%, null codes A %.3f B %.3f, recovered %.3f %%",
                 100.0 * ratio_error, mean_a, mean_b, 100.0 * recovered);
        check($abs(mean_a - expected_a) < 0.25,
              $sformatf("A null code %.3f, %.3f expected", mean_a, expected_a));
        check($abs(mean_b - expected_b) < 0.25,
              $sformatf("B null code %.3f, %.3f expected", mean_b, expected_b));
        check($abs(recovered - ratio_error) < 0.2e-2,
              $sformatf("ratio error %.3f %% read as %.3f %%", 100.0 * ratio_error,
                        100.0 * recovered));

        adc.core.vfp = 0.5625;
        adc.core.vfn = 0.5375;
        adc.core.offset_v = 0.0;
        adc.core.noise_v = 0.0;
        @(posedge valid);
        #1;
        check_conversion(0.1 + 0.5 * LSB);
    endtask

    // Codes on both sides of every coarse edge and of the ramp bench's codes
    int edges [] = '{0, 1, 2, 30, 31, 32, 33, 63, 64, 95, 96, 127, 128, 129, 255, 256, 257, 340,
                     341, 511, 512, 513, 682, 767, 768, 769, 991, 992, 1021, 1022, 1023};

    initial begin
        int unsigned state;

        // Reset state
        #(PERIOD);
        check(adc.sample === 1'b1 && adc.track === 1'b1 && valid === 1'b0 && code === 10'd0
              && adc.fine_en === 1'b0 && adc.share === 1'b0,
              "reset state of sample, track, valid, code, fine_en or share");
        #(2 * PERIOD) release_reset();

        // Codes at every coarse edge and mid-code at a fixed-seed spread
        foreach (edges[i])
            check_conversion((edges[i] + 0.5) * LSB - 0.8);
        state = 7;
        repeat (64) begin
            state = state * 1103515245 + 12345;
            check_conversion(((state >> 16) % 1024 + 0.5) * LSB - 0.8);
        end

        // Clipping, and an overrange input followed by a normal one. Normal inputs sit mid-code,
        // because an input exactly on an edge is decided by the last bit of the arithmetic.
        check_conversion(-0.9);
        check_conversion(0.9);
        check_conversion(-0.8 + 0.01 * LSB);
        check_conversion(0.8 - 0.01 * LSB);
        check_conversion(1.2);
        check_conversion(-0.25 + 0.5 * LSB);
        check_conversion(-1.2);
        check_conversion(0.25 + 0.5 * LSB);

        // Reset in the middle of the trials, then a normal conversion
        vinp = COMMON_MODE + 0.1;
        vinn = COMMON_MODE - 0.1;
        wait_cycle(4'd8);
        #2 rst_n = 1'b0;
        #1 check(adc.sample === 1'b1 && adc.track === 1'b1 && valid === 1'b0 && code === 10'd0
                 && adc.comp_en === 1'b0 && adc.fine_en === 1'b0 && adc.share === 1'b0,
                 "state right after a reset in the middle of a frame");
        #(2 * PERIOD) release_reset();
        check(code == expected_code(0.2), "first code after a reset in the middle of a frame");
        check_conversion(-0.3 + 0.5 * LSB);

        // Test mode asked for from reset on: the hold runs first, then test frames
        rst_n = 1'b0;
        test_mode = 1'b1;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (HOLD_FRAMES - 1) wait_cycle(4'd15);
        check(!adc.conversion.testing, "test frame in the start-up hold");
        wait_cycle(4'd15);
        check(adc.conversion.testing, "no test frame after the start-up hold");
        test_mode = 1'b0;
        repeat (2) wait_cycle(4'd15);
        @(posedge valid);
        #1;

        // Test mode on both signs of the ratio error
        check_test_mode(1.5e-2, 128);
        check_test_mode(-0.8e-2, 128);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
