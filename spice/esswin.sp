* the macro, every block on the one supply
.subckt esswin CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM REFSEL PRESET PVAL VDD VSS
XBLOCKS CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM REFSEL PRESET PVAL VDD VDD VDD VDD VDD VDD VSS esswin_blocks
.ends

* the same blocks with a supply pin each, so that a bench can take the energy of
* every block: control, read decoder, write decoder, ladder, the 16 columns
* (cells, precharge and comparator) and the 16 write drivers
.subckt esswin_blocks CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TM REFSEL PRESET PVAL VDD_CTL VDD_RDEC VDD_WDEC VDD_LAD VDD_COL VDD_WD VSS

XCTL CLK RE WE rph wph pchb strobe latch widle VDD_CTL VSS esswin_control
XRDEC RA0 RA1 RA2 RA3 rph latch rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 VDD_RDEC VSS esswin_decoder
XWDEC WA0 WA1 WA2 WA3 wph latch wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD_WDEC VSS esswin_decoder
XLAD TM REFSEL ref refs VDD_LAD VSS esswin_ladder

* columns
XCOL0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wblb0 rbl0 pchb strobe ref refs TM PRESET PVAL Q0 VDD_COL VSS esswin_column
XWD0 D0 latch wph widle wbl0 wblb0 VDD_WD VSS esswin_write_driver
XCOL1 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl1 wblb1 rbl1 pchb strobe ref refs TM PRESET PVAL Q1 VDD_COL VSS esswin_column
XWD1 D1 latch wph widle wbl1 wblb1 VDD_WD VSS esswin_write_driver
XCOL2 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl2 wblb2 rbl2 pchb strobe ref refs TM PRESET PVAL Q2 VDD_COL VSS esswin_column
XWD2 D2 latch wph widle wbl2 wblb2 VDD_WD VSS esswin_write_driver
XCOL3 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl3 wblb3 rbl3 pchb strobe ref refs TM PRESET PVAL Q3 VDD_COL VSS esswin_column
XWD3 D3 latch wph widle wbl3 wblb3 VDD_WD VSS esswin_write_driver
XCOL4 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl4 wblb4 rbl4 pchb strobe ref refs TM PRESET PVAL Q4 VDD_COL VSS esswin_column
XWD4 D4 latch wph widle wbl4 wblb4 VDD_WD VSS esswin_write_driver
XCOL5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl5 wblb5 rbl5 pchb strobe ref refs TM PRESET PVAL Q5 VDD_COL VSS esswin_column
XWD5 D5 latch wph widle wbl5 wblb5 VDD_WD VSS esswin_write_driver
XCOL6 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl6 wblb6 rbl6 pchb strobe ref refs TM PRESET PVAL Q6 VDD_COL VSS esswin_column
XWD6 D6 latch wph widle wbl6 wblb6 VDD_WD VSS esswin_write_driver
XCOL7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl7 wblb7 rbl7 pchb strobe ref refs TM PRESET PVAL Q7 VDD_COL VSS esswin_column
XWD7 D7 latch wph widle wbl7 wblb7 VDD_WD VSS esswin_write_driver
XCOL8 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl8 wblb8 rbl8 pchb strobe ref refs TM PRESET PVAL Q8 VDD_COL VSS esswin_column
XWD8 D8 latch wph widle wbl8 wblb8 VDD_WD VSS esswin_write_driver
XCOL9 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl9 wblb9 rbl9 pchb strobe ref refs TM PRESET PVAL Q9 VDD_COL VSS esswin_column
XWD9 D9 latch wph widle wbl9 wblb9 VDD_WD VSS esswin_write_driver
XCOL10 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl10 wblb10 rbl10 pchb strobe ref refs TM PRESET PVAL Q10 VDD_COL VSS esswin_column
XWD10 D10 latch wph widle wbl10 wblb10 VDD_WD VSS esswin_write_driver
XCOL11 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl11 wblb11 rbl11 pchb strobe ref refs TM PRESET PVAL Q11 VDD_COL VSS esswin_column
XWD11 D11 latch wph widle wbl11 wblb11 VDD_WD VSS esswin_write_driver
XCOL12 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl12 wblb12 rbl12 pchb strobe ref refs TM PRESET PVAL Q12 VDD_COL VSS esswin_column
XWD12 D12 latch wph widle wbl12 wblb12 VDD_WD VSS esswin_write_driver
XCOL13 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl13 wblb13 rbl13 pchb strobe ref refs TM PRESET PVAL Q13 VDD_COL VSS esswin_column
XWD13 D13 latch wph widle wbl13 wblb13 VDD_WD VSS esswin_write_driver
XCOL14 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl14 wblb14 rbl14 pchb strobe ref refs TM PRESET PVAL Q14 VDD_COL VSS esswin_column
XWD14 D14 latch wph widle wbl14 wblb14 VDD_WD VSS esswin_write_driver
XCOL15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl15 wblb15 rbl15 pchb strobe ref refs TM PRESET PVAL Q15 VDD_COL VSS esswin_column
XWD15 D15 latch wph widle wbl15 wblb15 VDD_WD VSS esswin_write_driver

* estimated wire loads of the control nets between the control and the array;
* the bitlines and wordlines are in the extracted columns
CPCHB pchb VSS 30f
CSTROBE strobe VSS 30f
CLATCH latch VSS 40f
CWIDLE widle VSS 30f
CWPH wph VSS 30f
CREF ref VSS 20f
CREFS refs VSS 20f

.ends
