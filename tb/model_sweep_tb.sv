// VDDML energy per word over random keys, through the Bulseg model
`timescale 1ns/1ps

module model_sweep_tb;

    localparam real PERIOD_NS = 5.0;
    localparam integer WORDS = 16;
    localparam integer BINS = 10;
    localparam integer DEFAULT_SEARCHES = 10000;

    logic CLK = 0;
    logic WE = 0;
    logic [3:0] WADDR = 0;
    logic [15:0] WDATA = 0;
    logic SE = 0;
    logic [15:0] KEY = 0;
    wire [15:0] MATCH;

    bulseg dut (
        .CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA),
        .SE(SE), .KEY(KEY), .MATCH(MATCH)
    );

    integer first_seed = 1;
    integer seed;
    integer searches = DEFAULT_SEARCHES;
    real energies [];

    task automatic cycle();
        #(PERIOD_NS / 2.0);
        CLK = 1;
        #(PERIOD_NS / 2.0);
        CLK = 0;
    endtask

    task automatic sift_down(input integer root, input integer count);
        integer child;
        real swap;
        while (2 * root + 1 < count) begin
            child = 2 * root + 1;
            if (child + 1 < count && energies[child + 1] > energies[child])
                child++;
            if (energies[root] >= energies[child])
                return;
            swap = energies[root];
            energies[root] = energies[child];
            energies[child] = swap;
            root = child;
        end
    endtask

    // Icarus has no sort() on dynamic arrays
    task automatic sort_energies();
        real swap;
        for (int root = searches / 2 - 1; root >= 0; root--)
            sift_down(root, searches);
        for (int last = searches - 1; last > 0; last--) begin
            swap = energies[0];
            energies[0] = energies[last];
            energies[last] = swap;
            sift_down(0, last);
        end
    endtask

    // nearest rank on the sorted energies
    function automatic real percentile(input real percent);
        integer rank;
        rank = $ceil(percent / 100.0 * searches);
        if (rank < 1)
            rank = 1;
        return energies[rank - 1];
    endfunction

    initial begin
        real sum, deviation_sum, mean, sigma, low, high, width;
        integer counts [0:BINS-1];
        integer bin;

        void'($value$plusargs("seed=%d", first_seed));
        seed = first_seed;
        void'($value$plusargs("searches=%d", searches));
        if (searches < 2)
            $fatal(1, "model_sweep: +searches must be at least 2");
        energies = new[searches];

        // random words
        WE = 1;
        for (int word = 0; word < WORDS; word++) begin
            WADDR = word;
            WDATA = $urandom(seed);
            cycle();
        end
        WE = 0;

        // random keys at 200 MHz
        SE = 1;
        for (int search = 0; search < searches; search++) begin
            KEY = $urandom(seed);
            cycle();
            energies[search] = dut.core.search_energy_fj / WORDS;
        end
        SE = 0;

        if (dut.core.searches != searches)
            $fatal(1, "model_sweep: model counted %0d searches, bench issued %0d", dut.core.searches, searches);

        // statistics
        sum = 0.0;
        for (int search = 0; search < searches; search++)
            sum += energies[search];
        mean = sum / searches;
        deviation_sum = 0.0;
        for (int search = 0; search < searches; search++)
            deviation_sum += (energies[search] - mean) ** 2;
        sigma = $sqrt(deviation_sum / (searches - 1));
        sort_energies();
        low = energies[0];
        high = energies[searches - 1];

        $display("model_sweep: corner %s, seed %0d, VDDML energy per word per search in fJ", dut.core.corner, first_seed);
        $display("mean %0.3f", mean);
        $display("sigma %0.3f", sigma);
        $display("min %0.3f", low);
        $display("max %0.3f", high);
        $display("p1 %0.3f", percentile(1.0));
        $display("p99 %0.3f", percentile(99.0));

        // histogram, the top bin closed at the maximum
        width = (high - low) / BINS;
        for (bin = 0; bin < BINS; bin++)
            counts[bin] = 0;
        for (int search = 0; search < searches; search++) begin
            bin = width > 0.0 ? $floor((energies[search] - low) / width) : 0;
            if (bin >= BINS)
                bin = BINS - 1;
            counts[bin]++;
        end
        for (bin = 0; bin < BINS; bin++)
            $display("bin %0.3f %0.3f %0d", low + bin * width, low + (bin + 1) * width, counts[bin]);

        $display("model_sweep: searches %0d", searches);
        $finish;
    end

endmodule
