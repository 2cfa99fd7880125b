* Diecal channel: analog front end with its start-up and monitoring logic
.subckt diecal_channel RFIN VREF CLK EN RETRIM RETRIM_PERIOD0 RETRIM_PERIOD1 LVL0 LVL1 LVL2 LVL3 DONE ALARM
+ VDD VSS

Xafe RFIN VREF CMP_CLK SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TH_EN SEARCH BIAS_EN CMP BIAS_OK VDD VSS diecal_afe

Xctrl CLK EN BIAS_OK LVL0 LVL1 LVL2 LVL3 RETRIM RETRIM_PERIOD0 RETRIM_PERIOD1 CMP TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 TRIM6 SEARCH TH_EN DONE ALARM CMP_CLK SER REF0 REF1 REF2 REF3 ATT0 ATT1 ATT2 ATT3 OFF BIAS_EN
+ VDD VSS diecal_ctrl

* estimated wire loads between the logic and the analog blocks
Cw_cmp CMP VSS 5f
Cw_cmp_clk CMP_CLK VSS 5f
Cw_bias_ok BIAS_OK VSS 5f
.ends diecal_channel
