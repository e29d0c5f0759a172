// Clock, input and converter shared by the model's testbenches

    localparam real PERIOD = 15.625;
    localparam real COMMON_MODE = 0.6;
    localparam real LSB = 1.6 / 1024.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    real        vinp = COMMON_MODE;
    real        vinn = COMMON_MODE;
    logic [9:0] code;
    logic       valid, test_bit, test_phase;

    hingeref_sar_model adc (.*);

    always #(PERIOD / 2) clk = !clk;

    // One conversion, called just after valid rises so that the next frame samples this input
    task automatic convert(input real difference, output int result);
        vinp = COMMON_MODE + difference / 2.0;
        vinn = COMMON_MODE - difference / 2.0;
        @(posedge valid);
        #1 result = code;
    endtask
