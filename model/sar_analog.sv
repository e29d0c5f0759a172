// Real-number model of the analog core of hingeref-sar: sampling, both capacitor arrays, the
// top switches and the comparator. Every top plate follows from charge conservation with each
// group's own capacitance, a floating fine group keeps the charge of its bottom plate, and the
// comparator adds its offset, a seeded Gaussian noise and, in the coarse trials, the residue of
// the scaled reference. The parameters come from a file named by +params=, one "name value"
// line each in volts, farads, degrees Celsius or LSB, all of them required.
`timescale 1ns / 1ps

module sar_analog (
    input  logic       clk,
    input  logic       sample,
    input  logic       track,
    input  logic       comp_en,
    input  logic [4:0] coarse_p,
    input  logic [4:0] coarse_n,
    input  logic [5:0] fine_p,
    input  logic [5:0] fine_n,
    input  logic       fine_en,
    input  real        vinp,
    input  real        vinn,
    output logic       dec
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real LSB = 1.6 / 1024.0;
    localparam int GROUPS = 12;             // c16 c8 c4 c2 c1 ct f16 f8 f4 f2 f1 ft
    localparam int FIRST_FINE = 6;
    localparam int P = 0;
    localparam int N = 1;

    // Parameters of the corner
    real vrefp, vrefn, vfp, vfn, vcm, temp_c;
    real offset_v, noise_v, residue_lsb;
    real cap [2][GROUPS];                   // each group's capacitance to its top plate
    real bottom_cap [2][GROUPS];            // fine bottom plate to ground, seen while floating
    real top_cap [2];                       // top plate to ground: wiring and comparator input
    integer seed;
    integer ktc;

    // State of each side
    logic held [2];                         // top plate at vcm
    real  top_charge [2];
    logic floating [2][GROUPS];
    real  bottom_charge [2][GROUPS];
    real  bottom [2][GROUPS];               // bottom-plate voltages
    real  top [2];
    logic tracked;                          // track as the last update left it

    // Parameter file
    string names [$];

    function automatic string group_name(int g);
        case (g % FIRST_FINE)
            0: return "16";
            1: return "8";
            2: return "4";
            3: return "2";
            4: return "1";
            default: return "t";
        endcase
    endfunction

    function automatic void set_parameter(string name, real value);
        logic found = 1'b0;
        for (int side = 0; side < 2; side++) begin
            string suffix;
            suffix = side == P ? "p" : "n";
            for (int g = 0; g < GROUPS; g++) begin
                string kind;
                kind = g < FIRST_FINE ? "c" : "f";
                if (name == $sformatf("%s%s%s", kind, suffix, group_name(g))) begin
                    cap[side][g] = value;
                    found = 1'b1;
                end
                if (g >= FIRST_FINE && name == $sformatf("bf%s%s", suffix, group_name(g))) begin
                    bottom_cap[side][g] = value;
                    found = 1'b1;
                end
            end
            if (name == $sformatf("ctop_%s", suffix)) begin
                top_cap[side] = value;
                found = 1'b1;
            end
        end
        if (!found) begin
            if (name == "vrefp") vrefp = value;
            else if (name == "vrefn") vrefn = value;
            else if (name == "vfp") vfp = value;
            else if (name == "vfn") vfn = value;
            else if (name == "vcm") vcm = value;
            else if (name == "temp") temp_c = value;
            else if (name == "offset_v") offset_v = value;
            else if (name == "noise_v") noise_v = value;
            else if (name == "residue_lsb") residue_lsb = value;
            else if (name == "seed") seed = integer'(value);
            else if (name == "ktc") ktc = integer'(value);
            else $fatal(1, "Error: unknown model parameter %s", name);
        end
    endfunction

    // 12 group capacitances and 6 fine bottom capacitances a side, the top capacitance of
    // each side, and 11 scalars
    localparam int PARAMETER_COUNT = 2 * (GROUPS + 6 + 1) + 11;

    task automatic load_parameters();
        string path, line, name;
        real value;
        integer file, count;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "Error: no +params= file for the model");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "Error: cannot read model parameters %s", path);
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "Error: model parameter line does not parse: %s", line);
            foreach (names[i])
                if (names[i] == name)
                    $fatal(1, "Error: model parameter %s given twice", name);
            names.push_back(name);
            set_parameter(name, value);
        end
        $fclose(file);
        if (names.size() != PARAMETER_COUNT)
            $fatal(1, "Error: %0d model parameters in %s, %0d expected", names.size(), path,
                   PARAMETER_COUNT);
        if (vrefp <= vrefn || vfp <= vfn || noise_v < 0.0)
            $fatal(1, "Error: model parameters out of order in %s", path);
    endtask

    // Gaussian of unit rms from the model's own seed
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // Level that each line puts on its bottom plate. The coarse terminations sit at vrefn on
    // P and vrefp on N; a coarse group tracks the input while track is high.
    function automatic real driven_level(int side, int g);
        logic [4:0] coarse;
        logic [5:0] fine;
        coarse = side == P ? coarse_p : coarse_n;
        fine = side == P ? fine_p : fine_n;
        if (g < FIRST_FINE) begin
            if (track)
                return side == P ? vinp : vinn;
            if (g == 5)
                return side == P ? vrefn : vrefp;
            return coarse[4 - g] ? vrefp : vrefn;
        end
        if (g == GROUPS - 1)
            return fine[5] ? vfp : vfn;
        return fine[4 - (g - FIRST_FINE)] ? vfp : vfn;
    endfunction

    // Top plate and floating bottom plates from the charges
    //   q_top = sum_i C_i (V_top - V_i) + C_top V_top
    //   q_j   = C_j (V_j - V_top) + Cb_j V_j          for every floating group j
    function automatic void balance(int side);
        real numerator, denominator;
        if (held[side]) begin
            top[side] = vcm;
        end else begin
            numerator = top_charge[side];
            denominator = top_cap[side];
            for (int g = 0; g < GROUPS; g++) begin
                real c = cap[side][g];
                real cb = bottom_cap[side][g];
                if (floating[side][g]) begin
                    numerator += c * bottom_charge[side][g] / (c + cb);
                    denominator += c * cb / (c + cb);
                end else begin
                    numerator += c * bottom[side][g];
                    denominator += c;
                end
            end
            top[side] = numerator / denominator;
        end
        for (int g = 0; g < GROUPS; g++)
            if (floating[side][g])
                bottom[side][g] = (bottom_charge[side][g] + cap[side][g] * top[side])
                                  / (cap[side][g] + bottom_cap[side][g]);
    endfunction

    function automatic real total_cap(int side);
        real sum = top_cap[side];
        for (int g = 0; g < GROUPS; g++)
            sum += cap[side][g];
        return sum;
    endfunction

    // New line states, in the order the circuit takes them: the top switch opens before the
    // bootstrapped switches let go, then the fine groups float or reconnect, then the
    // drivers move the bottom plates
    task automatic update();
        for (int side = 0; side < 2; side++) begin
            if (tracked)
                for (int g = 0; g < FIRST_FINE; g++)
                    bottom[side][g] = side == P ? vinp : vinn;

            if (held[side] && !sample) begin
                real ctotal = total_cap(side);
                top_charge[side] = top_cap[side] * vcm;
                for (int g = 0; g < GROUPS; g++)
                    top_charge[side] += cap[side][g] * (vcm - bottom[side][g]);
                if (ktc != 0)
                    top_charge[side] += ctotal * gaussian()
                                        * $sqrt(BOLTZMANN * (temp_c + 273.15) / ctotal);
                held[side] = 1'b0;
            end else if (sample) begin
                held[side] = 1'b1;
            end

            for (int g = FIRST_FINE; g < GROUPS; g++) begin
                if (!fine_en && !floating[side][g]) begin
                    bottom_charge[side][g] = cap[side][g] * (bottom[side][g] - top[side])
                                             + bottom_cap[side][g] * bottom[side][g];
                    floating[side][g] = 1'b1;
                end else if (fine_en) begin
                    floating[side][g] = 1'b0;
                end
            end

            for (int g = 0; g < GROUPS; g++)
                if (!floating[side][g])
                    bottom[side][g] = driven_level(side, g);
            balance(side);
        end
        tracked = track;
    endtask

    // Attenuation from the input to the top plates with the fine groups floating
    function automatic real coarse_attenuation();
        real coarse = 0.0;
        for (int g = 0; g < FIRST_FINE; g++)
            coarse += cap[P][g];
        return coarse / (total_cap(P) - cap[P][6] - cap[P][7] - cap[P][8] - cap[P][9]
                         - cap[P][10] - cap[P][11]);
    endfunction

    initial begin
        load_parameters();
        for (int side = 0; side < 2; side++) begin
            held[side] = 1'b1;
            for (int g = 0; g < GROUPS; g++)
                floating[side][g] = 1'b0;
        end
        dec = 1'b0;
        tracked = 1'b0;
        #0.001 update();
    end

    // The logic's lines change just after the rising edge; the input is read at that instant
    always @(posedge clk) begin
        #0.1 update();
    end

    // Latch at the falling edge. A trial decided with the fine groups floating is a coarse
    // trial and carries the scaled reference's residue.
    always @(negedge clk) begin
        if (comp_en) begin
            real difference;
            difference = top[P] - top[N] - offset_v + noise_v * gaussian();
            if (!fine_en)
                difference += residue_lsb * LSB * coarse_attenuation();
            dec <= difference > 0.0;
        end
    end

endmodule
