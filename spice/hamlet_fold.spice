* hamlet_fold macro

.subckt hamlet_fold rf_in lo_in out_p out_n ibias pd ready vdd vss
Xanalog rf_in lo_in out_p out_n ibias pd bias_en cnt_rst_n pre_en seq_clk vdd vss hamlet_fold_analog
Xsequencer seq_clk pd bias_en cnt_rst_n pre_en ready vdd vss hf_sequencer
.ends hamlet_fold
