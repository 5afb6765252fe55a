// comparator_model figures at tt
localparam real TT_STEP_MV = 1.08;
localparam real TT_NOISE_MV = 0.43;
localparam real TT_PREAMP_GAIN = 3.4;
