* Diecal dual-band monitor: the 24 GHz and the 57 to 64 GHz front ends on one logic block
.subckt diecal_dual RFIN24 RFIN60 VREF CLK EN RETRIM RETRIM_PERIOD0 RETRIM_PERIOD1
+ LVL24_0 LVL24_1 LVL24_2 LVL24_3 LVL60_0 LVL60_1 LVL60_2 LVL60_3 DONE ALARM24 ALARM60 VDD VSS

* 24 GHz channel, logic channel 0
Xafe24 RFIN24 VREF CMP_CLK SER24 REF24_0 REF24_1 REF24_2 REF24_3 ATT24_0 ATT24_1 ATT24_2 ATT24_3 OFF24
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TH_EN SEARCH BIAS_EN CMP24 BIAS_OK24 VDD VSS diecal_afe

* 57 to 64 GHz channel, logic channel 1
Xafe60 RFIN60 VREF CMP_CLK SER60 REF60_0 REF60_1 REF60_2 REF60_3 ATT60_0 ATT60_1 ATT60_2 ATT60_3 OFF60
+ TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TH_EN SEARCH BIAS_EN CMP60 BIAS_OK60 VDD VSS diecal_afe60

* The logic has one reset path, so it is released only once both detector biases have started.
Xbias_ok BIAS_OK BIAS_OK24 BIAS_OK60 VDD VSS sg13g2_and2_1

Xctrl CLK EN BIAS_OK LVL24_0 LVL24_1 LVL24_2 LVL24_3 LVL60_0 LVL60_1 LVL60_2 LVL60_3 RETRIM RETRIM_PERIOD0
+ RETRIM_PERIOD1 CMP24 CMP60 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12
+ TRIM13 SEARCH TH_EN DONE ALARM24 ALARM60 CMP_CLK SER24 SER60 REF24_0 REF24_1 REF24_2 REF24_3 REF60_0 REF60_1
+ REF60_2 REF60_3 ATT24_0 ATT24_1 ATT24_2 ATT24_3 ATT60_0 ATT60_1 ATT60_2 ATT60_3 OFF24 OFF60 BIAS_EN VDD VSS
+ diecal_ctrl_dual

* estimated wire loads between the logic and the analog blocks
* CMP_CLK runs to both comparators, so its wire is twice a channel's.
Cw_cmp24 CMP24 VSS 5f
Cw_cmp60 CMP60 VSS 5f
Cw_cmp_clk CMP_CLK VSS 10f
Cw_bias_ok24 BIAS_OK24 VSS 5f
Cw_bias_ok60 BIAS_OK60 VSS 5f
.ends diecal_dual
