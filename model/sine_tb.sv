// Coherent sine through the model: one code a line in +codes=FILE, and the least crossing margin on stdout.
// +start=S shifts the record by S sample periods, to take the samples at a transistor bench's instants.
`timescale 1ns / 1ps

module sine_tb;
    real rate, amplitude, period, half_period, vin, margin, least, start;
    integer points, bin, fd;
    logic clk, rst_n;
    logic [7:0] dout;
    string codes;

    localparam int LATENCY = 4;  // rising edges from a sample to its code: the sample falls between the first two
    localparam real PI = 3.141592653589793;

    adc_model adc (.clk(clk), .rst_n(rst_n), .vin(vin), .half_period(half_period), .dout(dout), .margin(margin));

    initial begin
        if (!$value$plusargs("rate=%f", rate)) $fatal(1, "no +rate=SAMPLES_PER_SECOND");
        if (!$value$plusargs("points=%d", points)) $fatal(1, "no +points=N");
        if (!$value$plusargs("bin=%d", bin)) $fatal(1, "no +bin=K");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=VOLTS");
        if (!$value$plusargs("codes=%s", codes)) $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("start=%f", start)) start = 0.0;
        fd = $fopen(codes, "w");
        if (fd == 0) $fatal(1, "cannot write %s", codes);
        period = 1.0e9 / rate;
        half_period = period / 2;
        least = 1.0e9;
        clk = 1;
        rst_n = 0;
        vin = amplitude * $sin(2.0 * PI * bin * start / points);
        #(half_period / 2) rst_n = 1;
        #(half_period / 2) clk = 0;
        forever #(half_period) clk = !clk;
    end

    // sample n is taken on the falling edge at (n + 1/2) periods and set on the rising edge before it
    int edges = 0;
    always @(posedge clk) begin
        edges++;
        vin = amplitude * $sin(2.0 * PI * bin * (edges + start) / points);
        if (edges >= LATENCY) begin
            $fdisplay(fd, "%0d", dout);
            if (margin < least) least = margin;
        end
        if (edges == LATENCY + points - 1) begin
            $fclose(fd);
            $display("margin_ns = %.4f", least);
            $finish;
        end
    end
endmodule
