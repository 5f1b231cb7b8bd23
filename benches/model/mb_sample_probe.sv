`timescale 1ns / 1ps

// A second root beside mb_beam_bench: it writes every fall of the core's sum_rst and trk lines,
// as the core sees them, so that a script can take the sample instants as the transistor
// bench's .control does.
module mb_sample_probe;

    string  samples_path;
    integer handle = 0;

    initial begin
        if (!$value$plusargs("samples=%s", samples_path))
            $fatal(1, "mb_sample_probe: no +samples=PATH given");
        handle = $fopen(samples_path, "w");
        if (handle == 0) $fatal(1, "mb_sample_probe: cannot write %s", samples_path);
        $fdisplay(handle, "event line time_ns");
    end

    // written at once, because the bench ends the run with $finish
    always @(negedge mb_beam_bench.core_sum_rst) begin
        $fdisplay(handle, "reset - %.4f", $realtime);
        $fflush(handle);
    end

    for (genvar line = 0; line < 12; line++) begin : lines
        always @(negedge mb_beam_bench.core_trk[line]) begin
            $fdisplay(handle, "track %0d %.4f", line, $realtime);
            $fflush(handle);
        end
    end

endmodule
