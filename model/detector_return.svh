// ============================================================================
//  detector_return.svh    one detector return for the model's testbenches
// ============================================================================

// 3.8 ns FWHM, 1 ns rise from 10 to 90 %, in 10 ps steps, on the including
// module's i_det
task automatic return_pulse(input real peak);
    for (int step = 0; step <= 505; step++) begin
        if (step < 125)
            i_det = peak * step / 125.0;
        else if (step < 380)
            i_det = peak;
        else
            i_det = peak * (505 - step) / 125.0;
        #10;
    end
    i_det = 0.0;
endtask
