// TYPICAL CORNER, ESTIMATES
// Every value below is an estimate taken from the clean-clone sign-off run of
// commit 600e54b (extracted core, typ, spec/linearity/typ and spec/trim_period/typ),
// and stands until the model bench fits it from block simulations at the corner.

// Sensor ring offset: linearity's fit of T = k (C + c0) through 1 to 10 pF
// (offset_ff = 31.34). csens is the sensor alone, so the offset carries the
// fixture's 60 fF lead on sns_x.
localparam real C_OFFSET_SNS = 31.34e-15;

// The reference at code 16 loads the sensor ring's slope like
// (4 pF + C_OFFSET_SNS) / ratio_4pf = 4.03134 pF / 1.864892 = 2.16170 pF, and its
// period there (period_ns_code16 = 3777.473) sets R_EFF = T / (2 ln 3 x 2.16170 pF).
// The same R_EFF puts the sensor ring at 141.953 kHz at 4 pF, against 141.942 kHz
// measured by the frequency bench of that run.
localparam real R_EFF = 795.300e3;

// trim_period fits the reference ring's periods against C_ring by charge with an
// offset of c0_ref_ff = 1.935. Scaled into the sensor ring's units by
// 2.16170 / (c_ring_pf_code16 2.01273 + 0.00194) = 1.07298, the offset is 2.076 fF
// and one cell is 1.07298 x 2.01273 pF / 178.820 cells at code 16 = 12.077 fF.
// A cell by charge on the schematic array is 11.256 fF, so a fit from one unit
// alone must account for 7.3 % that the reference ring's period carries.
localparam real C_OFFSET_REF = 2.076e-15;
localparam real C_CELL       = 12.077e-15;
