.subckt esswin CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM REFSEL PRESET PVAL VDD VSS

XCTL CLK RE WE rph wph pchb strobe latch widle VDD VSS esswin_control
XRDEC RA0 RA1 RA2 RA3 rph latch rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 VDD VSS esswin_decoder
XWDEC WA0 WA1 WA2 WA3 wph latch wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD VSS esswin_decoder
XLAD TM REFSEL ref VDD VSS esswin_ladder

* columns
XCOL0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wblb0 rbl0 pchb strobe ref TM PRESET PVAL Q0 VDD VSS esswin_column
XWD0 D0 latch wph widle wbl0 wblb0 VDD VSS esswin_write_driver
XCOL1 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl1 wblb1 rbl1 pchb strobe ref TM PRESET PVAL Q1 VDD VSS esswin_column
XWD1 D1 latch wph widle wbl1 wblb1 VDD VSS esswin_write_driver
XCOL2 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl2 wblb2 rbl2 pchb strobe ref TM PRESET PVAL Q2 VDD VSS esswin_column
XWD2 D2 latch wph widle wbl2 wblb2 VDD VSS esswin_write_driver
XCOL3 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl3 wblb3 rbl3 pchb strobe ref TM PRESET PVAL Q3 VDD VSS esswin_column
XWD3 D3 latch wph widle wbl3 wblb3 VDD VSS esswin_write_driver
XCOL4 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl4 wblb4 rbl4 pchb strobe ref TM PRESET PVAL Q4 VDD VSS esswin_column
XWD4 D4 latch wph widle wbl4 wblb4 VDD VSS esswin_write_driver
XCOL5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl5 wblb5 rbl5 pchb strobe ref TM PRESET PVAL Q5 VDD VSS esswin_column
XWD5 D5 latch wph widle wbl5 wblb5 VDD VSS esswin_write_driver
XCOL6 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl6 wblb6 rbl6 pchb strobe ref TM PRESET PVAL Q6 VDD VSS esswin_column
XWD6 D6 latch wph widle wbl6 wblb6 VDD VSS esswin_write_driver
XCOL7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl7 wblb7 rbl7 pchb strobe ref TM PRESET PVAL Q7 VDD VSS esswin_column
XWD7 D7 latch wph widle wbl7 wblb7 VDD VSS esswin_write_driver
XCOL8 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl8 wblb8 rbl8 pchb strobe ref TM PRESET PVAL Q8 VDD VSS esswin_column
XWD8 D8 latch wph widle wbl8 wblb8 VDD VSS esswin_write_driver
XCOL9 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl9 wblb9 rbl9 pchb strobe ref TM PRESET PVAL Q9 VDD VSS esswin_column
XWD9 D9 latch wph widle wbl9 wblb9 VDD VSS esswin_write_driver
XCOL10 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl10 wblb10 rbl10 pchb strobe ref TM PRESET PVAL Q10 VDD VSS esswin_column
XWD10 D10 latch wph widle wbl10 wblb10 VDD VSS esswin_write_driver
XCOL11 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl11 wblb11 rbl11 pchb strobe ref TM PRESET PVAL Q11 VDD VSS esswin_column
XWD11 D11 latch wph widle wbl11 wblb11 VDD VSS esswin_write_driver
XCOL12 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl12 wblb12 rbl12 pchb strobe ref TM PRESET PVAL Q12 VDD VSS esswin_column
XWD12 D12 latch wph widle wbl12 wblb12 VDD VSS esswin_write_driver
XCOL13 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl13 wblb13 rbl13 pchb strobe ref TM PRESET PVAL Q13 VDD VSS esswin_column
XWD13 D13 latch wph widle wbl13 wblb13 VDD VSS esswin_write_driver
XCOL14 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl14 wblb14 rbl14 pchb strobe ref TM PRESET PVAL Q14 VDD VSS esswin_column
XWD14 D14 latch wph widle wbl14 wblb14 VDD VSS esswin_write_driver
XCOL15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl15 wblb15 rbl15 pchb strobe ref TM PRESET PVAL Q15 VDD VSS esswin_column
XWD15 D15 latch wph widle wbl15 wblb15 VDD VSS esswin_write_driver

* estimated wire loads
* each read bitline runs 40 um between vss shields, with 0.5 fF left to each
* write bitline and to the next column
CRBL0 rbl0 VSS 8f
CRW0 rbl0 wbl0 0.5f
CRWB0 rbl0 wblb0 0.5f
CRN0 rbl0 rbl1 0.5f
CWBL0 wbl0 VSS 8f
CWBLB0 wblb0 VSS 8f
CRBL1 rbl1 VSS 8f
CRW1 rbl1 wbl1 0.5f
CRWB1 rbl1 wblb1 0.5f
CRN1 rbl1 rbl2 0.5f
CWBL1 wbl1 VSS 8f
CWBLB1 wblb1 VSS 8f
CRBL2 rbl2 VSS 8f
CRW2 rbl2 wbl2 0.5f
CRWB2 rbl2 wblb2 0.5f
CRN2 rbl2 rbl3 0.5f
CWBL2 wbl2 VSS 8f
CWBLB2 wblb2 VSS 8f
CRBL3 rbl3 VSS 8f
CRW3 rbl3 wbl3 0.5f
CRWB3 rbl3 wblb3 0.5f
CRN3 rbl3 rbl4 0.5f
CWBL3 wbl3 VSS 8f
CWBLB3 wblb3 VSS 8f
CRBL4 rbl4 VSS 8f
CRW4 rbl4 wbl4 0.5f
CRWB4 rbl4 wblb4 0.5f
CRN4 rbl4 rbl5 0.5f
CWBL4 wbl4 VSS 8f
CWBLB4 wblb4 VSS 8f
CRBL5 rbl5 VSS 8f
CRW5 rbl5 wbl5 0.5f
CRWB5 rbl5 wblb5 0.5f
CRN5 rbl5 rbl6 0.5f
CWBL5 wbl5 VSS 8f
CWBLB5 wblb5 VSS 8f
CRBL6 rbl6 VSS 8f
CRW6 rbl6 wbl6 0.5f
CRWB6 rbl6 wblb6 0.5f
CRN6 rbl6 rbl7 0.5f
CWBL6 wbl6 VSS 8f
CWBLB6 wblb6 VSS 8f
CRBL7 rbl7 VSS 8f
CRW7 rbl7 wbl7 0.5f
CRWB7 rbl7 wblb7 0.5f
CRN7 rbl7 rbl8 0.5f
CWBL7 wbl7 VSS 8f
CWBLB7 wblb7 VSS 8f
CRBL8 rbl8 VSS 8f
CRW8 rbl8 wbl8 0.5f
CRWB8 rbl8 wblb8 0.5f
CRN8 rbl8 rbl9 0.5f
CWBL8 wbl8 VSS 8f
CWBLB8 wblb8 VSS 8f
CRBL9 rbl9 VSS 8f
CRW9 rbl9 wbl9 0.5f
CRWB9 rbl9 wblb9 0.5f
CRN9 rbl9 rbl10 0.5f
CWBL9 wbl9 VSS 8f
CWBLB9 wblb9 VSS 8f
CRBL10 rbl10 VSS 8f
CRW10 rbl10 wbl10 0.5f
CRWB10 rbl10 wblb10 0.5f
CRN10 rbl10 rbl11 0.5f
CWBL10 wbl10 VSS 8f
CWBLB10 wblb10 VSS 8f
CRBL11 rbl11 VSS 8f
CRW11 rbl11 wbl11 0.5f
CRWB11 rbl11 wblb11 0.5f
CRN11 rbl11 rbl12 0.5f
CWBL11 wbl11 VSS 8f
CWBLB11 wblb11 VSS 8f
CRBL12 rbl12 VSS 8f
CRW12 rbl12 wbl12 0.5f
CRWB12 rbl12 wblb12 0.5f
CRN12 rbl12 rbl13 0.5f
CWBL12 wbl12 VSS 8f
CWBLB12 wblb12 VSS 8f
CRBL13 rbl13 VSS 8f
CRW13 rbl13 wbl13 0.5f
CRWB13 rbl13 wblb13 0.5f
CRN13 rbl13 rbl14 0.5f
CWBL13 wbl13 VSS 8f
CWBLB13 wblb13 VSS 8f
CRBL14 rbl14 VSS 8f
CRW14 rbl14 wbl14 0.5f
CRWB14 rbl14 wblb14 0.5f
CRN14 rbl14 rbl15 0.5f
CWBL14 wbl14 VSS 8f
CWBLB14 wblb14 VSS 8f
CRBL15 rbl15 VSS 8f
CRW15 rbl15 wbl15 0.5f
CRWB15 rbl15 wblb15 0.5f
CWBL15 wbl15 VSS 8f
CWBLB15 wblb15 VSS 8f
CRWL0 rwl0 VSS 8f
CWWL0 wwl0 VSS 8f
CRWL1 rwl1 VSS 8f
CWWL1 wwl1 VSS 8f
CRWL2 rwl2 VSS 8f
CWWL2 wwl2 VSS 8f
CRWL3 rwl3 VSS 8f
CWWL3 wwl3 VSS 8f
CRWL4 rwl4 VSS 8f
CWWL4 wwl4 VSS 8f
CRWL5 rwl5 VSS 8f
CWWL5 wwl5 VSS 8f
CRWL6 rwl6 VSS 8f
CWWL6 wwl6 VSS 8f
CRWL7 rwl7 VSS 8f
CWWL7 wwl7 VSS 8f
CRWL8 rwl8 VSS 8f
CWWL8 wwl8 VSS 8f
CRWL9 rwl9 VSS 8f
CWWL9 wwl9 VSS 8f
CRWL10 rwl10 VSS 8f
CWWL10 wwl10 VSS 8f
CRWL11 rwl11 VSS 8f
CWWL11 wwl11 VSS 8f
CRWL12 rwl12 VSS 8f
CWWL12 wwl12 VSS 8f
CRWL13 rwl13 VSS 8f
CWWL13 wwl13 VSS 8f
CRWL14 rwl14 VSS 8f
CWWL14 wwl14 VSS 8f
CRWL15 rwl15 VSS 8f
CWWL15 wwl15 VSS 8f
CPCHB pchb VSS 30f
CSTROBE strobe VSS 30f
CLATCH latch VSS 40f
CWIDLE widle VSS 30f
CWPH wph VSS 30f
CREF ref VSS 20f

.ends
