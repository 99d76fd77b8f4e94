.include ip/distamp_analog.spice
.include build/seq/distamp_seq.spice

.subckt distamp in out clk pd gain_lo lp ready trim0 trim1 trim2 trim3 iref vdd vss
xanalog in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref vdd vss distamp_analog
xseq clk pd gain_lo lp bias_en cas_pre cas_en steer_en lp_en ready vdd vss distamp_seq
.ends distamp
