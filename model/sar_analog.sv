// Real-number model of the analog core of hingeref-sar: sampling, both capacitor arrays, the
// top switches and the comparator. Every top plate follows from charge conservation with each
// group's own capacitance. Outside the fine trials every fine group rests on vfm; in the fine
// trials of a conversion (share high) the two coarse terminations are tied to one floating shared_level,
// which is solved together with both top plates. The comparator adds its offset, a seeded
// Gaussian noise, and in the fine trials the span error of the scaled reference and the shift
// between coarse and fine trials that the circuit leaves. The comparator inputs take a charge
// beyond their small-signal capacitance at large top-plate differences, given as a table every
// 10 mV, and the top plates are solved with it. The parameters come from a file named
// by +params=, one "name value" line each in volts, farads, degrees Celsius or LSB, all of them
// required. With +latches=FILE every latch writes "trial difference attenuation", the
// top-plate difference with the shift but before offset and noise, and the trial's attenuation.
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
    input  logic       share,
    input  real        vinp,
    input  real        vinn,
    output logic       dec
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real LSB = 1.6 / 1024.0;
    localparam int GROUPS = 12;             // c16 c8 c4 c2 c1 ct f16 f8 f4 f2 f1 ft
    localparam int TERMINATION = 5;
    localparam int FIRST_FINE = 6;
    localparam int FIRST_FINE_TRIAL = 6;
    localparam int TRIALS = 10;
    localparam int P = 0;
    localparam int N = 1;
    localparam int CHARGE_POINTS = 40;
    localparam real CHARGE_STEP = 0.01;

    // Parameters of the corner
    real vrefp, vrefn, vfp, vfn, vfm, vcm, temp_c;
    real offset_v, noise_v, fine_shift_lsb;
    real span_error [FIRST_FINE_TRIAL:TRIALS];
    real cap [2][GROUPS];                   // each group's capacitance to its top plate
    real termination_bottom_cap [2];        // coarse termination's bottom plate to ground
    real top_cap [2];                       // top plate to ground: wiring and comparator input
    real input_charge [1:CHARGE_POINTS];    // comparator charge beyond top_cap, P less N
    integer seed;
    integer ktc;

    // State of both sides
    logic held [2];                         // top plate at vcm
    real  top_charge [2];
    logic shared;                           // terminations on the shared shared_level
    real  shared_charge;
    real  shared_voltage;
    real  bottom [2][GROUPS];               // bottom-plate voltages of the driven groups
    real  top [2];
    logic tracked;                          // track as the last update left it
    real  span_scale;                       // 1 + span error of the trial being latched
    int   trial;                            // trial of the frame, 1 to 10, 0 outside them
    integer latch_log;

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
            end
            if (name == $sformatf("bc%st", suffix)) begin
                termination_bottom_cap[side] = value;
                found = 1'b1;
            end
            if (name == $sformatf("ctop_%s", suffix)) begin
                top_cap[side] = value;
                found = 1'b1;
            end
        end
        for (int k = FIRST_FINE_TRIAL; k <= TRIALS; k++)
            if (name == $sformatf("span_error_%0d", k)) begin
                span_error[k] = value;
                found = 1'b1;
            end
        for (int k = 1; k <= CHARGE_POINTS; k++)
            if (name == $sformatf("input_charge_%0d", k)) begin
                input_charge[k] = value;
                found = 1'b1;
            end
        if (!found) begin
            if (name == "vrefp") vrefp = value;
            else if (name == "vrefn") vrefn = value;
            else if (name == "vfp") vfp = value;
            else if (name == "vfn") vfn = value;
            else if (name == "vfm") vfm = value;
            else if (name == "vcm") vcm = value;
            else if (name == "temp") temp_c = value;
            else if (name == "offset_v") offset_v = value;
            else if (name == "noise_v") noise_v = value;
            else if (name == "fine_shift_lsb") fine_shift_lsb = value;
            else if (name == "seed") seed = integer'(value);
            else if (name == "ktc") ktc = integer'(value);
            else $fatal(1, "Error: unknown model parameter %s", name);
        end
    endfunction

    // 12 group capacitances, the termination's bottom capacitance and the top capacitance of
    // each side, five span errors, the input charge table and 12 scalars
    localparam int PARAMETER_COUNT = 2 * (GROUPS + 2) + (TRIALS - FIRST_FINE_TRIAL + 1)
                                     + CHARGE_POINTS + 12;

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
        if (vrefp <= vrefn || vfp <= vfn || vfm <= vfn || vfm >= vfp || noise_v < 0.0)
            $fatal(1, "Error: model parameters out of order in %s", path);
    endtask

    // Gaussian of unit rms from the model's own seed
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // Level that each line puts on its bottom plate. The coarse terminations sit at vrefn on
    // P and vrefp on N, and every coarse group tracks the input while track is high. A fine
    // group rests on vfm while fine_en is low, otherwise it sits half the trial's span above
    // or below vfm.
    function automatic real driven_level(int side, int g);
        logic [4:0] coarse;
        logic [5:0] fine;
        real half_span;
        coarse = side == P ? coarse_p : coarse_n;
        fine = side == P ? fine_p : fine_n;
        if (g < FIRST_FINE) begin
            if (track)
                return side == P ? vinp : vinn;
            if (g == TERMINATION)
                return side == P ? vrefn : vrefp;
            return coarse[4 - g] ? vrefp : vrefn;
        end
        if (!fine_en)
            return vfm;
        if (share) begin
            half_span = span_scale * (vfp - vfn) / 2.0;
            if (g == GROUPS - 1)
                return fine[5] ? vfm + half_span : vfm - half_span;
            return fine[4 - (g - FIRST_FINE)] ? vfm + half_span : vfm - half_span;
        end
        if (g == GROUPS - 1)
            return fine[5] ? vfp : vfn;
        return fine[4 - (g - FIRST_FINE)] ? vfp : vfn;
    endfunction

    function automatic logic on_shared_node(int g);
        return shared && g == TERMINATION;
    endfunction

    function automatic real total_cap(int side);
        real sum = top_cap[side];
        for (int g = 0; g < GROUPS; g++)
            sum += cap[side][g];
        return sum;
    endfunction

    // Both top plates and the shared shared_level from the charges, for given top and shared charges
    //   q_top = sum_i C_i (V_top - V_i) + C_top V_top
    //   q_s   = sum_sides C_t (V_s - V_top) + Cb_t V_s
    // Each top plate is (A + C_t V_s) / D, with A the top charge plus the driven groups' C V and
    // D the side's whole capacitance; putting that into q_s gives V_s directly.
    task automatic share_charges(input real charge_p, input real charge_n, input real charge_s,
                         output real top_p, output real top_n, output real shared_level);
        real known [2];
        real whole [2];
        real charge [2];
        real numerator, denominator;
        charge[P] = charge_p;
        charge[N] = charge_n;
        for (int side = 0; side < 2; side++) begin
            known[side] = charge[side];
            whole[side] = total_cap(side);
            for (int g = 0; g < GROUPS; g++)
                if (!on_shared_node(g))
                    known[side] += cap[side][g] * bottom[side][g];
        end
        shared_level = 0.0;
        if (shared) begin
            numerator = charge_s;
            denominator = 0.0;
            for (int side = 0; side < 2; side++) begin
                real c = cap[side][TERMINATION];
                numerator += c * known[side] / whole[side];
                denominator += c + termination_bottom_cap[side] - c * c / whole[side];
            end
            shared_level = numerator / denominator;
            for (int side = 0; side < 2; side++)
                known[side] += cap[side][TERMINATION] * shared_level;
        end
        top_p = held[P] ? vcm : known[P] / whole[P];
        top_n = held[N] ? vcm : known[N] / whole[N];
    endtask

    // Comparator charge beyond the linear top_cap for a top-plate difference, interpolated in
    // the table and odd in the difference. Past the last point it follows the last segment.
    function automatic real excess_charge(real difference);
        real position, low, high;
        int k;
        position = (difference < 0.0 ? -difference : difference) / CHARGE_STEP;
        k = $rtoi(position);
        if (k >= CHARGE_POINTS)
            k = CHARGE_POINTS - 1;
        low = k == 0 ? 0.0 : input_charge[k];
        high = input_charge[k + 1];
        return (difference < 0.0 ? -1.0 : 1.0) * (low + (high - low) * (position - k));
    endfunction

    // Top plates with the comparator's excess charge, half of it taken from each side. The
    // plates and the shared level are linear in the excess, with slopes that depend only on
    // which plates are held and whether the node is shared, so each set of slopes is solved
    // once. The excess is then found on that line alone. It moves the difference by a few
    // percent of its own change, so the search settles in a few steps.
    real excess_slope [8][3];
    logic excess_slope_known [8] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

    task automatic balance();
        real start, excess, next, probe_p, probe_n, probe_s;
        int mode;
        share_charges(top_charge[P], top_charge[N], shared_charge, top[P], top[N],
                      shared_voltage);
        start = top[P] - top[N];
        excess = excess_charge(start);
        if (excess == 0.0)
            return;
        mode = {held[P], held[N], shared};
        if (!excess_slope_known[mode]) begin
            share_charges(top_charge[P] - 0.5e-15, top_charge[N] + 0.5e-15, shared_charge,
                          probe_p, probe_n, probe_s);
            excess_slope[mode][0] = (probe_p - top[P]) / 1.0e-15;
            excess_slope[mode][1] = (probe_n - top[N]) / 1.0e-15;
            excess_slope[mode][2] = (probe_s - shared_voltage) / 1.0e-15;
            excess_slope_known[mode] = 1'b1;
        end
        for (int step = 0; step < 50; step++) begin
            next = excess_charge(start + (excess_slope[mode][0] - excess_slope[mode][1])
                                 * excess);
            if ((next - excess < 0.0 ? excess - next : next - excess) <= 1.0e-24) begin
                top[P] += excess_slope[mode][0] * next;
                top[N] += excess_slope[mode][1] * next;
                shared_voltage += excess_slope[mode][2] * next;
                return;
            end
            excess = next;
        end
        $fatal(1, "Error: the top plates did not settle with the comparator's input charge");
    endtask

    // Top-plate difference for a differential input one volt higher, from the same charges
    // with the input's share moved. A higher input lowers each top plate's charge by its coarse
    // capacitance, and in the fine trials the shared shared_level holds the charge that its plates took
    // from the top plates as they stood in the last coarse trial.
    task automatic attenuation(output real gain);
        real coarse [2];
        real top_p, top_n, shared_level, moved_p, moved_n, moved_s;
        for (int side = 0; side < 2; side++) begin
            coarse[side] = 0.0;
            for (int g = 0; g < FIRST_FINE; g++)
                coarse[side] += cap[side][g];
        end
        moved_s = shared_charge;
        if (shared)
            moved_s += cap[P][TERMINATION] * coarse[P] / 2.0 / total_cap(P)
                       - cap[N][TERMINATION] * coarse[N] / 2.0 / total_cap(N);
        share_charges(top_charge[P], top_charge[N], shared_charge, top_p, top_n, shared_level);
        share_charges(top_charge[P] - coarse[P] / 2.0, top_charge[N] + coarse[N] / 2.0, moved_s,
              moved_p, moved_n, shared_level);
        gain = (top_p - top_n) - (moved_p - moved_n);
    endtask

    // New line states, in the order the circuit takes them: the top switch opens before the
    // bootstrapped switches let go, the terminations three-state onto the shared shared_level, then the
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
        end

        if (share && !shared) begin
            shared_charge = 0.0;
            for (int side = 0; side < 2; side++)
                shared_charge += cap[side][TERMINATION] * (bottom[side][TERMINATION] - top[side])
                                 + termination_bottom_cap[side] * bottom[side][TERMINATION];
            shared = 1'b1;
        end else if (!share) begin
            shared = 1'b0;
        end

        for (int side = 0; side < 2; side++)
            for (int g = 0; g < GROUPS; g++)
                if (!on_shared_node(g))
                    bottom[side][g] = driven_level(side, g);
        balance();
        if (shared)
            for (int side = 0; side < 2; side++)
                bottom[side][TERMINATION] = shared_voltage;
        tracked = track;
    endtask

    initial begin
        string path;
        load_parameters();
        latch_log = 0;
        if ($value$plusargs("latches=%s", path)) begin
            latch_log = $fopen(path, "w");
            if (latch_log == 0)
                $fatal(1, "Error: cannot write %s", path);
        end
        held[P] = 1'b1;
        held[N] = 1'b1;
        shared = 1'b0;
        shared_charge = 0.0;
        span_scale = 1.0;
        trial = 0;
        dec = 1'b0;
        tracked = 1'b0;
        #0.001 update();
    end

    // The logic's lines change just after the rising edge; the input is read at that instant
    always @(posedge clk) begin
        #0.1 update();
    end

    // Latch at the falling edge. The fine trials of a conversion see the span of their own
    // latch instant and the circuit's shift between coarse and fine trials. The attenuation
    // depends only on the capacitances and on whether the node is shared, so each one is
    // worked out once.
    real gain_of [2];
    logic gain_known [2] = '{1'b0, 1'b0};

    always @(negedge clk) begin
        if (comp_en) begin
            real difference;
            int mode;
            logic spread;
            trial = sample ? 0 : trial + 1;
            spread = share && trial >= FIRST_FINE_TRIAL && trial <= TRIALS
                     && span_error[trial] != 0.0;
            if (spread) begin
                span_scale = 1.0 + span_error[trial];
                update_levels();
            end
            mode = shared ? 1 : 0;
            if (!gain_known[mode]) begin
                attenuation(gain_of[mode]);
                gain_known[mode] = 1'b1;
            end
            difference = top[P] - top[N];
            if (shared)
                difference += fine_shift_lsb * LSB * gain_of[mode];
            if (latch_log != 0)
                $fdisplay(latch_log, "%0d %.9e %.9e", trial, difference, gain_of[mode]);
            difference += -offset_v + noise_v * gaussian();
            dec <= difference > 0.0;
            if (spread) begin
                span_scale = 1.0;
                update_levels();
            end
        end else begin
            trial = 0;
        end
    end

    // Fine levels of the present span, with every charge kept
    task automatic update_levels();
        for (int side = 0; side < 2; side++)
            for (int g = FIRST_FINE; g < GROUPS; g++)
                bottom[side][g] = driven_level(side, g);
        balance();
        if (shared)
            for (int side = 0; side < 2; side++)
                bottom[side][TERMINATION] = shared_voltage;
    endtask

    final begin
        if (latch_log != 0)
            $fclose(latch_log);
    end

endmodule
