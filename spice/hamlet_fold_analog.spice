* hamlet_fold analog top

* Input match, tapped coil then L-match into the switch node
* Coils are lumped with a series resistor for Q = 15 at 10.5 GHz; they stay outside the drawn core.
.subckt hf_match rf_in sw vss
Ltap_low rf_in tap_low 2.28n
Rtap_low tap_low vss 10.0
Ltap_high match_top tap_high 0.91n
Rtap_high tap_high rf_in 4.0
Ktap Ltap_low Ltap_high 0.32
Xcmatch match_top sw cap_cmim w=11.64e-6 l=11.64e-6 m=1
Lshunt sw shunt_low 0.98n
Rshunt shunt_low vss 4.3
Xcw_match match_top vss cparasitic C=10f
.ends hf_match

.subckt hamlet_fold_analog rf_in lo_in out_p out_n ibias pd bias_en cnt_rst_n pre_en seq_clk vdd vss

* Input match
Xmatch rf_in sw vss hf_match

* Filtered supply for the edge drivers, the steering latches and the last stages
* A supply edge on the switch gates changes the charge that each path takes at turn-off, one path after the next.
Xfilter vdd vdd_clk vss hf_supply_filter

* Switches, path capacitors and last phase buffers
Xcore sw e1 e2 e3 s1 s2 s3 sb1 sb2 sb3 bb1 bb2 bb3 bb4 bb5 bb6 vdd_clk vss hf_core

* Clock path
Xsquarer lo_in pd clk vdd vss hf_squarer
Xclockgen clk pd cnt_rst_n pre_en e1 e2 e3 s1 s2 s3 sb1 sb2 sb3 seq_clk vdd_clk vdd vss hf_clockgen

* Path differences: path n against path n+3
Xgm_a bb1 bb4 pbias drain_p drain_n vdd vss hf_gm
Xgm_b bb3 bb6 pbias drain_p drain_n vdd vss hf_gm
Xgm_c bb5 bb2 pbias drain_p drain_n vdd vss hf_gm
Xload drain_p drain_n out_p out_n vss hf_load

* Tail bias
Xbias ibias bias_en pbias vdd vss hf_bias

.ends hamlet_fold_analog
