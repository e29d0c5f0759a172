// Runs the model at 4 MS/s: +inputs=FILE converts one differential input a line and writes
// "input code" lines to +codes=FILE, +edges=FILE searches every code edge (noise off)
`timescale 1ns / 1ps

module model_bench;

    `include "bench_frame.svh"

    // Smallest input that converts to at least each code, searched upwards from the last one
    // to a thousandth of an LSB; the transfer of a binary search is monotonic without noise
    task automatic search_edges(input string path);
        integer file;
        int result;
        real low, high, middle;
        if (adc.core.noise_v != 0.0 || adc.core.ktc != 0)
            $fatal(1, "Error: the edge search needs noise_v 0 and ktc 0");
        file = $fopen(path, "w");
        low = -0.85;
        convert(low, result);
        if (result != 0)
            $fatal(1, "Error: %g V converts to %0d, not 0", low, result);
        for (int k = 1; k < 1024; k++) begin
            high = low;
            do begin
                high += 2.0 * LSB;
                if (high > 0.85)
                    $fatal(1, "Error: code %0d never reached below 0.85 V", k);
                convert(high, result);
                if (result < k)
                    low = high;
            end while (result < k);
            while (high - low > 1.0e-3 * LSB) begin
                middle = (low + high) / 2.0;
                convert(middle, result);
                if (result < k)
                    low = middle;
                else
                    high = middle;
            end
            $fdisplay(file, "%0d %.9e", k, (low + high) / 2.0);
        end
        $fclose(file);
    endtask

    task automatic convert_list(input string inputs, input string codes);
        integer source, sink, count;
        string line;
        real difference;
        int result;
        source = $fopen(inputs, "r");
        if (source == 0)
            $fatal(1, "Error: cannot read %s", inputs);
        sink = $fopen(codes, "w");
        while ($fgets(line, source)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%f", difference);
            if (count != 1)
                $fatal(1, "Error: input line does not parse: %s", line);
            convert(difference, result);
            $fdisplay(sink, "%.9e %0d", difference, result);
        end
        $fclose(source);
        $fclose(sink);
    endtask

    initial begin
        string inputs, codes, edges;
        int result;
        #(3 * PERIOD) rst_n = 1'b1;
        @(posedge valid);
        #1;
        if ($value$plusargs("edges=%s", edges))
            search_edges(edges);
        else if ($value$plusargs("inputs=%s", inputs) && $value$plusargs("codes=%s", codes))
            convert_list(inputs, codes);
        else
            $fatal(1, "Error: give +edges=FILE or +inputs=FILE and +codes=FILE");
        $finish;
    end

endmodule
