* watrim chip: analog top and calibration logic
.subckt watrim VDD VSS EN CLK SRC1 SRC2 SRC3 SRC4 SNK1 SNK2 READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xana VDD VSS EN HOLD_B TIE TIE_B CMPMODE CMPMODE_B EQ EQ_B
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 D0_B D1_B D2_B D3_B D4_B D5_B CMP CORE_OK
+ SRC1 SRC2 SRC3 SRC4 SNK1 SNK2 watrim_analog
xlog VDD VSS EN CLK CMP CORE_OK HOLD HOLD_B TIE TIE_B CMPMODE CMPMODE_B EQ EQ_B
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 D0_B D1_B D2_B D3_B D4_B D5_B READY watrim_logic
.ends watrim
