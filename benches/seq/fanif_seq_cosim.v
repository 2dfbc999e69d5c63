// ----------------------------------------------------------------------------
// fanif_seq_cosim.v : fanif_seq with one input and one output vector
// ----------------------------------------------------------------------------
// d_cosim takes a vector's most significant bit first, so the first node of
// each list on the instance line is the highest bit here.
module fanif_seq_cosim (
  input  wire [12:0] in_vec,
  output wire [27:0] out_vec
);

  fanif_seq sequencer (
    .clk       (in_vec[12]),
    .rst_n     (in_vec[11]),
    .start     (in_vec[10]),
    .adc_code  (in_vec[9:0]),
    .sel_lb    (out_vec[27]),
    .test_en   (out_vec[26]),
    .gain_hi   (out_vec[25]),
    .stim_en   (out_vec[24]),
    .busy      (out_vec[23]),
    .done      (out_vec[22]),
    .pass      (out_vec[21]),
    .step_pass (out_vec[20:14]),
    .step_code (out_vec[13:0])
  );

endmodule
