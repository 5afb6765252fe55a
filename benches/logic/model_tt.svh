`ifndef MODEL_TT_SVH
`define MODEL_TT_SVH

// comparator_model figures at tt, from the model bench on commit 9fa1bb7
localparam real TT_STEP_MV = 1.081;
localparam real TT_NOISE_MV = 0.383;
localparam real TT_PREAMP_GAIN = 3.861;
localparam real TT_PREAMP_LIMIT_MV = 540.6;
localparam real TT_T0_NS = 0.952;
localparam real TT_TAU_NS = 0.0516;
localparam real TT_T_META_NS = 1.283;

`endif
