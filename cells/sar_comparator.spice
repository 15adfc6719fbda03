.subckt sar_comparator inp inn clk track vbias dout vdd vss
xpreamp inp inn prep pren vbias track vdd vss sar_preamp
xlatch prep pren clk dout doutn vdd vss sar_latch
.ends sar_comparator
