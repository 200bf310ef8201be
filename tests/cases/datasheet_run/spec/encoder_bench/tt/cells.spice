* The cells of bench encoder_bench