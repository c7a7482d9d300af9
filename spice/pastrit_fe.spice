* pastrit front end, level above the leaf cells

.subckt pastrit_fe VDD VSS LINEP LINEN VCM CLK RSTB
+ TRIMA0 TRIMA1 TRIMA2 TRIMA3 TRIMA4 TRIMA5 TRIMA6 TRIMA7
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 TRIMB7
+ QA QA_N QB QB_N DEC_A DEC_B READY

* phases
xphase VDD VSS CLK RSTB CLKC PT_A PT_A_N PB_A PB_A_N TRK_A TRK_A_N MUX_A MUX_A_N
+ PT_B PT_B_N PB_B PB_B_N TRK_B TRK_B_N MUX_B MUX_B_N phase_gen

* sampling networks
xneta VDD VSS LINEP LINEN VCM BUSP BUSN PT_A PT_A_N PB_A PB_A_N TRK_A TRK_A_N MUX_A MUX_A_N sample_net
xnetb VDD VSS LINEP LINEN VCM BUSP BUSN PT_B PT_B_N PB_B PB_B_N TRK_B TRK_B_N MUX_B MUX_B_N sample_net

* bias
xbias VDD VSS VBN VBT VBC READY trim_bias

* comparators, both on BUSP at the positive input
xcmpa VDD VSS BUSP BUSN CLKC VCM VBN VBT VBC
+ TRIMA0 TRIMA1 TRIMA2 TRIMA3 TRIMA4 TRIMA5 TRIMA6 TRIMA7 SN_A RN_A comparator
xcmpb VDD VSS BUSP BUSN CLKC VCM VBN VBT VBC
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 TRIMB7 SN_B RN_B comparator

* output latches
xlata VDD VSS SN_A RN_A QA QA_N DEC_A sr_latch
xlatb VDD VSS SN_B RN_B QB QB_N DEC_B sr_latch

* wire load estimates between the cells
* buses run from both networks to both comparators, about 150 um each on metal 2
cbusp BUSP VSS 12f
cbusn BUSN VSS 12f
ccmp_clk CLKC VSS 8f
cvbn VBN VSS 6f
cvbt VBT VSS 6f
cvbc VBC VSS 6f
cvcm VCM VSS 10f

.ends pastrit_fe
